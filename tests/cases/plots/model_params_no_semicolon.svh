// model parameters
localparam real P_G = 1.000000000e+02;  // midband gain
localparam real P_FC = 3.3e2  // Hz
localparam real P_FHP = 0.2;
localparam real P_Z0 = 2.4e7;
localparam real P_K0 = 0.9;
