`timescale 1ns/1ps
// Integration-time sweep of the column model through the sequencer, one row a code.
module wascol_model_sweep #(
  parameter real CINT   = 510e-15,
  parameter real CA     = 500e-15,
  parameter real CX     = 1.75e-12,
  parameter real OFFSET = 0.0,
  parameter real TAU    = 20e-9,
  parameter real I_PIX  = 20e-9,
  parameter real VR     = 1.5,
  parameter real VREF   = 0.9
);

  localparam int CODES = 11;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic [7:0] tint = 8'd7;
  logic       amp_rst, sample, valid, sel, rst, rst_release;
  logic [2:0] vref_step;
  logic [6:0] row, rst_row;

  real vr = VR;
  real vref = VREF;
  real i_pix = I_PIX;
  real amp_out, out;

  int tint_codes [CODES] = '{7, 31, 56, 80, 104, 128, 153, 177, 201, 226, 250};

  // 20 MHz, rising edges at 25 ns + 50 ns k as in the transistor sweep
  always #25 clk = ~clk;

  wascol_seq sequencer (
    .clk, .rst_n, .start, .mode(1'b0), .tint, .rows(7'd12),
    .amp_rst, .sample, .vref_step, .valid, .sel, .rst, .row, .rst_row, .rst_release
  );

  wascol_model #(.CINT(CINT), .CA(CA), .CX(CX), .OFFSET(OFFSET), .TAU(TAU)) column (
    .vr, .vref, .i_pix, .amp_rst, .sel, .rst, .sample, .amp_out, .out
  );

  initial begin
    #100 rst_n = 1'b1;
    for (int k = 0; k < CODES; k++) begin
      tint = 8'(tint_codes[k]);
      #200;

      // One row: start is dropped before the first slot ends
      start = 1'b1;
      #300 start = 1'b0;

      // Read out 375 ns after the select falls, in the valid window
      @(negedge sel);
      #375;
      $display("%.6e %.9f", tint_codes[k] * 50e-9, out);
      wait (!valid);
      #1000;
    end
    $finish;
  end

  // A lost row must end the run rather than hang
  initial begin
    #200_000;
    $display("timeout");
    $finish;
  end

endmodule
