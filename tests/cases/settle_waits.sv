module lna_cal #(parameter int unsigned W_EN = 250, W_RANGE = 150, W_CIN = 144, W_CMID = 5, W_AZ = 2) (
  input logic clk
);
endmodule
