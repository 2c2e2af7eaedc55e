// Loop bench wrapper for mdll_ctrl
`timescale 1ps/1ps

module loop_ctrl #(
  parameter logic [5:0] CODE_RESET = 6'd0,
  parameter logic [7:0] ACQ_LENGTH = 8'd128, // acquisition register written before the launch
  parameter int         STEP_EDGE  = 0,      // reference rise that takes the code step (0: none)
  parameter logic [5:0] STEP_CODE  = 6'd0
) (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic       vc_lo,
  input  logic       vc_hi,
  input  logic       early,
  input  logic       lock_err,
  input  logic       tc,
  output logic [4:0] a,
  output logic [4:0] b,
  output logic       pd_en,
  output logic [1:0] preset,
  output logic       hold,
  output logic       locked,
  output logic       lol,
  output logic       cal_fail,
  output logic [7:0] reg_rdata,
  output logic       armed
);

  localparam int MODE_EDGE = 2;   // mode write: override with tracking on
  localparam int CODE_EDGE = 3;   // code write: the preset code
  localparam int ACQ_EDGE  = 4;   // acquisition length write

  logic [2:0]  reg_addr;
  logic [7:0]  reg_wdata;
  logic        reg_we;
  logic [15:0] edge_n;

  // Start in code override with tracking on, so the preset stays off from reset
  // and vc keeps the value that the deck set; the writes below repeat mode and code.
  mdll_ctrl #(.MODE_RESET(2'b11), .CODE_RESET(CODE_RESET)) ctrl (
    .\ref (ref_clk), .rst_n, .vc_lo, .vc_hi, .early, .lock_err, .tc,
    .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
    .a, .b, .pd_en, .preset, .hold, .locked, .lol, .cal_fail
  );

  // flag the end of acquisition for the bench
  // The state is read by hierarchical name, so that the logic needs no port for it.
  assign armed = (ctrl.state == ctrl.ST_RUN);

  // log the status flags once a cycle, at the falling edge
  // The bench reads these from the file, not through bridges: a bridged flag
  // switching inside the judged cycles shifted the ring's integration error.
  integer flags;
  initial flags = $fopen("loop_flags.txt", "w");

  always @(negedge ref_clk)
    if (rst_n) begin
      $fdisplay(flags, "%0d %b %b %b", edge_n - 16'd1, locked, lol, armed);
      $fflush(flags);
    end

  // count reference rises after reset
  always_ff @(posedge ref_clk or negedge rst_n)
    if (!rst_n) edge_n <= '0;
    else        edge_n <= edge_n + 16'd1;

  // hold each write from the fall before its rise to the fall after it, so the
  // register port sees no event from outside the logic while the ring runs
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reg_we <= 1'b0; reg_addr <= 3'd0; reg_wdata <= 8'd0;
    end else if (edge_n == MODE_EDGE) begin
      reg_we <= 1'b1; reg_addr <= 3'd0; reg_wdata <= 8'b11;
    end else if (edge_n == CODE_EDGE) begin
      reg_we <= 1'b1; reg_addr <= 3'd1; reg_wdata <= {2'b00, CODE_RESET};
    end else if (edge_n == ACQ_EDGE) begin
      reg_we <= 1'b1; reg_addr <= 3'd5; reg_wdata <= ACQ_LENGTH;
    end else if (STEP_EDGE != 0 && edge_n == STEP_EDGE) begin
      reg_we <= 1'b1; reg_addr <= 3'd1; reg_wdata <= {2'b00, STEP_CODE};
    end else begin
      reg_we <= 1'b0; reg_addr <= 3'd0; reg_wdata <= 8'd0;
    end

endmodule
