// Loop bench wrapper for mdll_ctrl
`timescale 1ps/1ps

module loop_ctrl #(
  parameter logic [5:0] CODE_RESET = 6'd0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       early,
  input  logic       lock_err,
  input  logic       tc,
  input  logic [2:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_we,
  output logic [4:0] a,
  output logic [4:0] b,
  output logic       pd_en,
  output logic [1:0] preset,
  output logic       hold,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic [7:0] reg_rdata
);

  // Start in code override with tracking on, so the preset stays off from reset
  // and vc keeps the value that the deck set; the bench writes mode and code too.
  mdll_ctrl #(.MODE_RESET(2'b11), .CODE_RESET(CODE_RESET)) ctrl (
    .\ref (ref_clk), .rst_n, .vc_lo, .vc_hi, .early, .lock_err, .tc,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .a, .b, .pd_en, .preset, .hold, .locked, .lol, .cal_fail
  );

endmodule
