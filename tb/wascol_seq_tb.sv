`timescale 1ns/1ps
// Self-checking bench of the row sequencer with the column's model behind it;
// prints each failed check.
module wascol_seq_tb;

  localparam int MAX_CYCLES = 8000;

  // Column levels and the model's parameters
  localparam real VR = 1.5;
  localparam real VREF = 0.9;
  localparam real I_PIX = 20e-9;
  localparam real CINT = 510e-15;
  localparam real CA = 500e-15;
  localparam real CX = 1.75e-12;
  localparam real OFFSET = 4e-3;
  localparam real TAU = 20e-9;
  localparam real CLOCK = 50e-9;
  localparam real TOLERANCE = 1e-6;

  logic       clk = 1'b0;
  logic       rst_n;
  logic       start = 1'b0;
  logic       mode = 1'b0;
  logic [7:0] tint = 8'd7;
  logic [6:0] rows = 7'd12;

  logic       amp_rst, sample, valid, sel, rst, rst_release, comp;
  logic       amp_rst_b, sample_b, sel_b, rst_b, comp_b;
  logic [2:0] vref_step;
  logic [6:0] row, rst_row;

  wascol_seq dut (.*);

  // The tester steps Vref down by 25 + 31.25 (n - 1) mV for point n.
  real vref;
  real out, amp_out;
  assign vref = (vref_step == 3'd0) ? VREF : VREF - 0.025 - 0.03125 * (vref_step - 1);

  wascol_model #(.CINT(CINT), .CA(CA), .CX(CX), .OFFSET(OFFSET), .TAU(TAU)) model (
    .vr(VR), .vref(vref), .i_pix(I_PIX), .amp_rst(amp_rst), .sel(sel), .rst(rst),
    .sample(sample), .amp_out(amp_out), .out(out)
  );

  always #25 clk = ~clk;

  int failures = 0;
  int unknown_outputs = 0;
  int checks = 0;

  // Per-cycle record of the outputs, taken mid-cycle
  logic       r_amp_rst [MAX_CYCLES];
  logic       r_sample  [MAX_CYCLES];
  logic       r_sel     [MAX_CYCLES];
  logic       r_rst     [MAX_CYCLES];
  logic       r_comp    [MAX_CYCLES];
  logic       r_valid   [MAX_CYCLES];
  logic       r_release [MAX_CYCLES];
  logic [6:0] r_row     [MAX_CYCLES];
  logic [6:0] r_rst_row [MAX_CYCLES];
  logic [2:0] r_step    [MAX_CYCLES];
  real        r_out     [MAX_CYCLES];
  int         cycles;
  bit         recording = 0;

  always @(negedge clk) begin
    if (recording && cycles < MAX_CYCLES) begin
      r_amp_rst[cycles] = amp_rst;
      r_sample[cycles]  = sample;
      r_sel[cycles]     = sel;
      r_rst[cycles]     = rst;
      r_comp[cycles]    = comp;
      r_valid[cycles]   = valid;
      r_release[cycles] = rst_release;
      r_row[cycles]     = row;
      r_rst_row[cycles] = rst_row;
      r_step[cycles]    = vref_step;
      r_out[cycles]     = out;
      cycles++;
    end
  end

  // Every complement output is the inverse of its switch control, clock by clock.
  always @(negedge clk) begin
    if (rst_n === 1'b1) begin
      checks++;
      if (!(amp_rst_b === !amp_rst && sample_b === !sample && sel_b === !sel &&
            rst_b === !rst && comp_b === !comp))
        fail($sformatf("complement outputs not inverse at %0t", $time));
    end
  end

  function automatic void fail(string what);
    failures++;
    $display("FAIL %s", what);
  endfunction

  function automatic void expect_true(bit condition, string what);
    checks++;
    if (!condition) fail(what);
  endfunction

  // Held output after a transfer of sample_clocks from a reset level
  function automatic real held_level(input real v0, input int sample_clocks);
    return v0 + (VREF + OFFSET - v0) * $exp(-sample_clocks * CLOCK / TAU);
  endfunction

  // Charge conservation with the row's integration time
  function automatic real row_level(input int tint_clocks);
    return (1.0 + CINT / CA) * VREF - (CINT / CA) * VR + I_PIX * tint_clocks * CLOCK / CA + OFFSET;
  endfunction

  // Test mode: the bus charge moved by the step from the reset level
  function automatic real test_level(input real vref_point);
    return vref_point - (CX / CA) * (VREF - vref_point) + OFFSET;
  endfunction

  function automatic void expect_level(real value, real expected, string what);
    checks++;
    if (!(value >= expected - TOLERANCE && value <= expected + TOLERANCE))
      fail($sformatf("%s: out %.6f V, expected %.6f V", what, value, expected));
  endfunction

  function automatic int count_unknown();
    int n = 0;
    if ($isunknown(amp_rst)) n++;
    if ($isunknown(sample)) n++;
    if ($isunknown(vref_step)) n++;
    if ($isunknown(valid)) n++;
    if ($isunknown(sel)) n++;
    if ($isunknown(rst)) n++;
    if ($isunknown(row)) n++;
    if ($isunknown(rst_row)) n++;
    if ($isunknown(rst_release)) n++;
    if ($isunknown(comp)) n++;
    if ($isunknown(amp_rst_b)) n++;
    if ($isunknown(sample_b)) n++;
    if ($isunknown(sel_b)) n++;
    if ($isunknown(rst_b)) n++;
    if ($isunknown(comp_b)) n++;
    return n;
  endfunction

  task automatic reset_dut();
    rst_n = 1'b0;
    start = 1'b0;
    repeat (3) @(posedge clk);
    #1 rst_n = 1'b1;
    @(posedge clk);
  endtask

  // Record from one clock before start rises, so the first release is seen.
  task automatic start_and_record(input int n);
    cycles = 0;
    recording = 1;
    @(negedge clk);
    #1 start = 1'b1;
    repeat (n) @(posedge clk);
    #1 recording = 0;
  endtask

  // Normal readout: slot timing, reset pointer and the rst/sel rule
  task automatic check_readout(input int tint_code, input int rows_code, input int n);
    int tint_eff = (tint_code < 7) ? 7 : tint_code;
    int frame = 20 * (rows_code + 1);
    int last_release [128];
    int last_reset_rise0 = -1;
    int last_release0 = -1;
    int reads0 = 0;
    int reads = 0;
    string tag = $sformatf("tint %0d, %0d rows:", tint_code, rows_code + 1);

    foreach (last_release[r]) last_release[r] = -1;
    mode = 1'b0;
    tint = tint_code[7:0];
    rows = rows_code[6:0];
    reset_dut();
    start_and_record(n);

    for (int c = 0; c < cycles; c++) begin
      bit rst_near;
      rst_near = r_rst[c] || (c > 0 && r_rst[c-1]) || (c + 1 < cycles && r_rst[c+1]);
      expect_true(!(r_sel[c] && rst_near),
                  $sformatf("%s rst and sel high in the same or adjacent clocks at cycle %0d", tag, c));
      expect_true(r_step[c] == 3'd0, $sformatf("%s vref_step set in readout at cycle %0d", tag, c));
      if (r_release[c]) last_release[r_rst_row[c]] = c;
      if (c > 0 && !r_rst[c] && r_rst[c-1]) last_release0 = c;
      if (c > 0 && r_rst[c] && !r_rst[c-1]) last_reset_rise0 = c;

      // A sample rising edge marks clock 0 of a slot, so c is clock 5.
      if (c > 5 && r_sample[c-5] && !r_sample[c-6] && c + 15 < cycles) begin
        int r;
        int edge_c;
        r = r_row[c];
        edge_c = c + 6;
        reads++;
        for (int k = -5; k <= -2; k++)
          expect_true(r_amp_rst[c+k], $sformatf("%s amp_rst low at clock %0d of row %0d", tag, k + 5, r));
        expect_true(!r_amp_rst[c-1] && !r_amp_rst[c], $sformatf("%s amp_rst high at clock 4 or 5 of row %0d", tag, r));
        expect_true(r_sample[edge_c-1] && !r_sample[edge_c], $sformatf("%s sample edge not at clock 11 of row %0d", tag, r));
        for (int k = c - 5; k < c + 15; k++)
          expect_true(r_row[k] == r, $sformatf("%s row changes inside its slot at cycle %0d", tag, k));
        for (int k = c - 5; k < c + 15; k++)
          expect_true(r_comp[k] == (k >= c && k <= edge_c),
                      $sformatf("%s comp at clock %0d of row %0d", tag, k - c + 5, r));
        expect_true(last_release[r] == edge_c - tint_eff,
                    $sformatf("%s row %0d released %0d clocks before its sample edge, not %0d",
                              tag, r, edge_c - last_release[r], tint_eff));
        for (int k = c + 10; k < c + 15; k++)
          expect_true(r_valid[k], $sformatf("%s valid low at clock %0d of row %0d", tag, k - c + 5, r));
        for (int k = c + 10; k < c + 15; k++)
          expect_level(r_out[k],
                       (r == 0) ? held_level(row_level(tint_eff), 6) : VREF + OFFSET,
                       $sformatf("%s model output of row %0d at clock %0d", tag, r, k - c + 5));
        for (int k = c - 5; k < c + 10; k++)
          expect_true(!r_valid[k], $sformatf("%s valid high at clock %0d of row %0d", tag, k - c + 5, r));
        for (int k = c - 5; k <= c + 5; k++)
          expect_true(r_sample[k], $sformatf("%s sample low at clock %0d of row %0d", tag, k - c + 5, r));
        if (r == 0) begin
          reads0++;
          expect_true(r_sel[c] && !r_sel[c-1], $sformatf("%s sel does not rise at clock 5", tag));
          expect_true(r_sel[edge_c] && !r_sel[edge_c+1], $sformatf("%s sel does not fall at clock 12", tag));
          expect_true(!r_rst[edge_c+1] && r_rst[edge_c+2], $sformatf("%s rst does not rise at clock 13", tag));
          expect_true(last_release0 == edge_c - tint_eff,
                      $sformatf("%s pixel integrated %0d clocks, not %0d", tag, edge_c - last_release0, tint_eff));
        end else begin
          expect_true(!r_sel[c], $sformatf("%s sel high for row %0d", tag, r));
        end
        if (reads > 1)
          expect_true(r_row[c] == ((r_row[c-20] + 1) % (rows_code + 1)) || rows_code == 0,
                      $sformatf("%s rows out of order at cycle %0d", tag, c));
      end
    end
    expect_true(reads0 >= 1, $sformatf("%s row 0 never read", tag));
    expect_true(reads >= rows_code + 1 || reads * 20 > n - 2 * frame, $sformatf("%s too few rows read (%0d)", tag, reads));
    start = 1'b0;
  endtask

  // A tint longer than the frame less 7 clocks is refused.
  task automatic check_refused(input int tint_code, input int rows_code);
    string tag = $sformatf("tint %0d, %0d rows (refused):", tint_code, rows_code + 1);
    mode = 1'b0;
    tint = tint_code[7:0];
    rows = rows_code[6:0];
    reset_dut();
    start_and_record(600);
    for (int c = 0; c < cycles; c++) begin
      expect_true(!r_sel[c] && !r_sample[c] && !r_valid[c], $sformatf("%s readout at cycle %0d", tag, c));
      expect_true(r_rst[c] && r_amp_rst[c], $sformatf("%s reset released at cycle %0d", tag, c));
      expect_true(!r_comp[c], $sformatf("%s comp high at cycle %0d", tag, c));
    end
    start = 1'b0;
  endtask

  // Test mode: no select, pixel in reset, five Vref steps in order
  task automatic check_testmode(input string points_file);
    int points = 0;
    int expected = 1;
    int fd;
    string tag = "test mode:";
    mode = 1'b1;
    tint = 8'd250;
    rows = 7'd12;
    reset_dut();
    start_and_record(240);
    fd = $fopen(points_file, "w");
    if (fd == 0) begin
      fail($sformatf("%s cannot write %s", tag, points_file));
      return;
    end
    $fdisplay(fd, "step vref_v vout_v vg_v");
    for (int c = 0; c < cycles; c++) begin
      expect_true(!r_sel[c], $sformatf("%s sel high at cycle %0d", tag, c));
      expect_true(r_rst[c], $sformatf("%s pixel reset released at cycle %0d", tag, c));
      expect_true(r_comp[c] || c < 2, $sformatf("%s compensation device on at cycle %0d", tag, c));
      expect_true(!r_release[c], $sformatf("%s reset release pulse at cycle %0d", tag, c));
      expect_true(!(r_amp_rst[c] && r_step[c] != 3'd0), $sformatf("%s Vref stepped in reset at cycle %0d", tag, c));
      if (c > 5 && r_sample[c-5] && !r_sample[c-6] && c + 15 < cycles) begin
        expect_true(r_step[c] == expected[2:0],
                    $sformatf("%s point %0d asks for step %0d", tag, expected, r_step[c]));
        for (int k = c; k < c + 15; k++)
          expect_true(r_step[k] == r_step[c], $sformatf("%s step moves inside its point at cycle %0d", tag, k));
        for (int k = c + 10; k < c + 15; k++)
          expect_true(r_valid[k], $sformatf("%s valid low in the window of point %0d", tag, expected));
        expect_true(!r_amp_rst[c-1], $sformatf("%s amp_rst still high before point %0d", tag, expected));
        begin
          real vref_point = VREF - 0.025 - 0.03125 * (expected - 1);
          expect_level(r_out[c+10], held_level(test_level(vref_point), 6),
                       $sformatf("%s model output of point %0d", tag, expected));
          if (points < 5)
            $fdisplay(fd, "%0d %.9f %.9f %.9f", expected, vref_point, r_out[c+10], vref_point);
        end
        points++;
        expected = (expected == 5) ? 1 : expected + 1;
      end
    end
    expect_true(points >= 10, $sformatf("%s only %0d points", tag, points));
    $fclose(fd);
    start = 1'b0;
    mode = 1'b0;
  endtask

  // Stop, then start again with another tint
  task automatic check_restart();
    string tag = "restart:";
    int last_release0 = -1;
    int reads0 = 0;
    mode = 1'b0;
    tint = 8'd30;
    rows = 7'd2;
    reset_dut();
    @(negedge clk) start = 1'b1;
    repeat (150) @(posedge clk);
    @(negedge clk) start = 1'b0;
    repeat (40) @(posedge clk);
    tint = 8'd9;
    start_and_record(200);
    for (int c = 1; c < cycles; c++) begin
      if (!r_rst[c] && r_rst[c-1]) last_release0 = c;
      if (r_sel[c] && !r_sel[c-1] && c + 7 < cycles) begin
        reads0++;
        expect_true(last_release0 == c + 6 - 9,
                    $sformatf("%s pixel integrated %0d clocks, not 9", tag, c + 6 - last_release0));
      end
    end
    expect_true(reads0 >= 2, $sformatf("%s row 0 read %0d times", tag, reads0));
    start = 1'b0;
  endtask

  // Reset test: every output known, the pixel in reset and unselected
  task automatic check_reset();
    // Power-up: rst_n goes from unknown to low before the first clock edge.
    #1 rst_n = 1'b0;
    #10;
    unknown_outputs += count_unknown();
    checks++;
    if (!(rst === 1'b1 && sel === 1'b0 && sample === 1'b0 && valid === 1'b0 && amp_rst === 1'b1 &&
          comp === 1'b0))
      fail("reset: outputs not at their reset levels");
    #100 rst_n = 1'b1;
    repeat (2) @(posedge clk);
    #1 unknown_outputs += count_unknown();

    // Reset in the middle of a readout
    tint = 8'd20;
    rows = 7'd3;
    @(negedge clk) start = 1'b1;
    repeat (47) @(posedge clk);
    #3 rst_n = 1'b0;
    #2 unknown_outputs += count_unknown();
    checks++;
    if (!(rst === 1'b1 && sel === 1'b0 && sample === 1'b0))
      fail("reset during readout: pixel not back in reset");
    start = 1'b0;
    #100 rst_n = 1'b1;
  endtask

  int tint_cases [7] = '{0, 1, 7, 11, 12, 100, 250};

  string folder;
  int ac_file;

  initial begin
    if (!$value$plusargs("folder=%s", folder))
      folder = ".";

    // The model's own Cx and Ca, against which the test-mode fit is judged
    ac_file = $fopen({folder, "/testmode_ac.txt"}, "w");
    if (ac_file == 0)
      fail({"cannot write ", folder, "/testmode_ac.txt"});
    else begin
      $fdisplay(ac_file, "cx_pf ca_pf");
      $fdisplay(ac_file, "%.6f %.6f", 1e12 * CX, 1e12 * CA);
      $fclose(ac_file);
    end

    check_reset();

    foreach (tint_cases[i])
      check_readout(tint_cases[i], 12, 1200);
    check_readout(250, 14, 1300);
    check_readout(7, 0, 300);
    check_readout(13, 0, 300);
    check_readout(100, 5, 800);
    check_readout(250, 127, 5400);
    check_refused(250, 11);
    check_refused(14, 0);

    // The longest accepted tint and one clock more, at several frame lengths
    check_readout(233, 11, 1200);
    check_refused(234, 11);
    check_readout(253, 12, 1300);
    check_refused(254, 12);
    check_readout(113, 5, 800);
    check_refused(114, 5);
    check_refused(255, 12);
    check_testmode({folder, "/testmode_points.txt"});
    check_restart();

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
