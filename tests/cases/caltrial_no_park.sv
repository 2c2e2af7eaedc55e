// Logic without its trial timing parameters
module mdll_ctrl #(parameter int K_MAX = 62) (input logic clk);
endmodule
