// the datasheet's counts, which the bench checks against the rtl's own defaults
localparam int N1 = 8;
localparam int N2 = 32;
localparam int N3 = 16;
