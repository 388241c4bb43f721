`timescale 1ns/1ps
// Column model behind the sequencer, one held output per Tint code, for the model bench and the records.
module wascol_model_records #(
  parameter real CINT     = 510e-15,
  parameter real CA       = 500e-15,
  parameter real CX       = 1.75e-12,
  parameter real OFFSET   = 0.0,
  parameter real Q_SELECT = 0.0,
  parameter real TAU      = 20e-9,
  parameter real I_PIX    = 20e-9,
  parameter real VREF     = 0.9,
  parameter INPUT_TABLE = ""
);

  localparam int ROW_TIMEOUT_NS = 50_000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       mode = 1'b0;
  logic [7:0] tint = 8'd7;
  logic [6:0] rows = 7'd12;

  logic       amp_rst, sample, valid, sel, rst, rst_release, comp;
  logic       amp_rst_b, sample_b, sel_b, rst_b, comp_b;
  logic [2:0] vref_step;
  logic [6:0] row, rst_row;

  real vr = 1.5;
  real i_pix = I_PIX;
  real vref;
  real out, amp_out;

  wascol_seq sequencer (.*);

  assign vref = (vref_step == 3'd0) ? VREF : VREF - 0.025 - 0.03125 * (vref_step - 1);

  wascol_model #(.CINT(CINT), .CA(CA), .CX(CX), .OFFSET(OFFSET), .Q_SELECT(Q_SELECT),
                 .TAU(TAU), .INPUT_TABLE(INPUT_TABLE)) model (
    .vr(vr), .vref(vref), .i_pix(i_pix), .amp_rst(amp_rst), .sel(sel), .rst(rst),
    .sample(sample), .amp_out(amp_out), .out(out)
  );

  always #25 clk = ~clk;

  task automatic restart();
    start = 1'b0;
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    @(negedge clk) start = 1'b1;
  endtask

  // A row that never ends must stop the run rather than hang it.
  realtime deadline;
  bit waiting = 1'b0;
  string awaited;

  task automatic expect_within(input string what);
    awaited = what;
    deadline = $realtime + ROW_TIMEOUT_NS;
    waiting = 1'b1;
  endtask

  always #1000 begin
    if (waiting && $realtime > deadline) begin
      $display("error: timeout waiting for %s", awaited);
      $finish;
    end
  end

  // First read of row 0 after start, taken in its valid window
  task automatic read_row0(input int code);
    tint = code[7:0];
    restart();
    expect_within($sformatf("the row of code %0d", code));
    @(negedge sel);
    repeat (4) @(posedge clk);
    waiting = 1'b0;
    #1 $display("row %0d %.9e %.9f %.9f", code, code * 50e-9, vr, out);
  endtask

  // Five test-mode points from one start
  task automatic read_test();
    mode = 1'b1;
    restart();
    for (int point = 1; point <= 5; point++) begin
      expect_within($sformatf("test point %0d", point));
      @(negedge sample);
      repeat (5) @(posedge clk);
      waiting = 1'b0;
      #1 $display("point %0d %.9f %.9f", point, VREF - 0.025 - 0.03125 * (point - 1), out);
    end
    mode = 1'b0;
  endtask

  string record;
  string codes;
  real value_arg;
  int value;
  bit digits;

  initial begin
    if (!$value$plusargs("record=%s", record)) begin
      $display("error: no +record= given");
      $finish;
    end
    if ($value$plusargs("vr=%f", value_arg))
      vr = value_arg;
    if ($value$plusargs("current=%f", value_arg))
      i_pix = value_arg;
    $display("params %.6e %.6e %.6e %.6e %.6e %.6e %.6e %.6e", CINT, CA, CX, OFFSET, Q_SELECT, TAU,
             i_pix, VREF);

    // +record=tint, with +vr=V, +current=A and +codes=A,B,C where a sweep takes fewer codes
    if (record == "tint") begin
      if ($value$plusargs("codes=%s", codes)) begin
        value = 0;
        digits = 1'b0;
        for (int i = 0; i <= codes.len(); i++) begin
          if (i == codes.len() || codes[i] == ",") begin
            if (!digits) begin
              $display("error: empty code in '%s'", codes);
              $finish;
            end
            read_row0(value);
            value = 0;
            digits = 1'b0;
          end else if (codes[i] >= "0" && codes[i] <= "9") begin
            value = 10 * value + (codes[i] - "0");
            digits = 1'b1;
          end else begin
            $display("error: '%s' is not a list of codes", codes);
            $finish;
          end
        end
      end else begin
        for (int code = 7; code <= 250; code++)
          read_row0(code);
      end
    end else if (record == "test") begin
      read_test();
    end else begin
      $display("error: unknown record '%s'", record);
      $finish;
    end
    $display("done");
    $finish;
  end

endmodule
