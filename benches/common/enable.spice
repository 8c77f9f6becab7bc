* bias_en and run held high at vccd through a logic gate's 1 kohm
venable enable 0 {vccd}
rbias_en enable bias_en 1k
rrun enable run 1k
* start damping held off
rdamp 0 damp 1k
