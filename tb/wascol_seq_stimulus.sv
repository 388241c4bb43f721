`timescale 1ns/1ps
// Sequencer outputs as ngspice PWL sources, for the benches that replay them in place of the live sequencer.
module wascol_seq_stimulus;

  // The deck's clock crosses mid-supply at 26 ns and then every 50 ns. With
  // the live sequencer each output's 2 ns ramp starts 2.1 ns after that
  // crossing: ngspice sees the clock cross at its next time point, 1 ns later
  // at nearly every edge, and the input bridge and d_cosim add 0.1 and 1 ns.
  localparam realtime FIRST_EDGE = 26.0;
  localparam realtime PERIOD = 50.0;
  localparam realtime LAG = 2.1;
  localparam realtime RAMP = 2.0;
  localparam int SOURCE_OHMS = 200;

  // The switch controls, then the tester's Vref step code, which only the
  // test mode writes
  localparam int SWITCHES = 10;
  localparam int OUTPUTS = 13;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       mode = 1'b0;
  logic [7:0] tint = 8'd7;
  logic [6:0] rows = 7'd0;

  logic       amp_rst, sample, valid, sel, rst, rst_release, comp;
  logic       amp_rst_b, sample_b, sel_b, rst_b, comp_b;
  logic [2:0] vref_step;
  logic [6:0] row, rst_row;

  wascol_seq sequencer (.*);

  initial begin
    #(FIRST_EDGE);
    forever begin
      clk = 1'b1;
      #(PERIOD / 2) clk = 1'b0;
      #(PERIOD / 2);
    end
  end

  // Output changes

  logic [OUTPUTS-1:0] outputs;
  assign outputs = {amp_rst, amp_rst_b, sample, sample_b, sel, sel_b, rst, rst_b, comp, comp_b,
                    vref_step};

  string names [OUTPUTS] = '{"amp_rst", "amp_rst_b", "sample", "sample_b", "sel", "sel_b",
                             "rst", "rst_b", "comp", "comp_b", "step2", "step1", "step0"};

  realtime change_time [$];
  int      change_index [$];
  bit      change_level [$];
  int      unknown_levels = 0;

  // Every output leaves a flip-flop on the rising clock edge, so it is read
  // at the falling edge and its change dated to the rising one. The bridges
  // hold 0 V until the first clock edge sets the outputs, so all start low.
  logic [OUTPUTS-1:0] level = '0;
  realtime rise;

  always @(posedge clk) rise = $realtime;

  always @(negedge clk) begin
    for (int k = 0; k < OUTPUTS; k++) begin
      logic now;
      now = outputs[OUTPUTS-1-k];
      if (now !== 1'b0 && now !== 1'b1) begin
        unknown_levels++;
      end else if (now !== level[OUTPUTS-1-k]) begin
        level[OUTPUTS-1-k] = now;
        change_time.push_back(rise);
        change_index.push_back(k);
        change_level.push_back(now);
      end
    end
  end

  // Bench stimulus, at the times where the deck's inputs crossed mid-supply

  task automatic at(input realtime when);
    if (when < $realtime) $fatal(1, "stimulus time %0.3f ns is in the past", when);
    #(when - $realtime);
  endtask

  task automatic release_reset();
    at(101.0);
    rst_n = 1'b1;
  endtask

  // Tint codes 7 to 250 clocks in ten equal steps, one row each, with the
  // code set 200 ns before each start while the sequencer is idle
  realtime sweep_starts [11] = '{1501, 2951, 5401, 9101, 14001, 20101, 27401, 35951, 45701, 56651,
                                 68851};
  int sweep_codes [11] = '{7, 31, 56, 80, 104, 128, 153, 177, 201, 226, 250};

  task automatic linearity();
    rows = 7'd12;
    release_reset();
    for (int k = 0; k < 11; k++) begin
      if (k > 0) begin
        at(sweep_starts[k] - 200.5);
        tint = sweep_codes[k];
      end
      at(sweep_starts[k]);
      start = 1'b1;
      at(sweep_starts[k] + 300);
      start = 1'b0;
    end
  endtask

  // Test mode: five Vref steps from one start, tint 250, 13 rows
  task automatic test_mode();
    mode = 1'b1;
    tint = 8'd250;
    rows = 7'd12;
    release_reset();
    at(1001.0);
    start = 1'b1;
  endtask

  task automatic one_row(input realtime when);
    tint = 8'd7;
    rows = 7'd0;
    release_reset();
    at(when);
    start = 1'b1;
  endtask

  // PWL include

  task automatic write_source(input int file, input int k);
    bit last = 1'b0;
    int points = 0;
    $fwrite(file, "v%s %s_src 0 pwl(0 0", names[k], names[k]);
    foreach (change_time[n]) begin
      if (change_index[n] != k) continue;
      if (points % 4 == 0) $fwrite(file, "\n+");
      $fwrite(file, " %0.3fn %0s %0.3fn %0s", change_time[n] + LAG, last ? "{vdd}" : "0",
              change_time[n] + LAG + RAMP, change_level[n] ? "{vdd}" : "0");
      last = change_level[n];
      points++;
    end
    $fwrite(file, ")\n");
    $fwrite(file, "rs_%s %s_src %s %0d\n", names[k], names[k], names[k], SOURCE_OHMS);
  endtask

  string bench, path;
  realtime stop;
  int file;

  initial begin
    if (!$value$plusargs("bench=%s", bench)) $fatal(1, "no +bench=NAME");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "no +out=FILE");
    // Icarus compiles no case on a string.
    if (bench == "linearity") stop = 82250;
    else if (bench == "zero") stop = 2200;
    else if (bench == "model_vr") stop = 6600;
    else if (bench == "testmode") stop = 6200;
    else $fatal(1, "no stimulus for bench %s", bench);

    fork
      if (bench == "linearity") linearity();
      else if (bench == "zero") one_row(1001.0);
      else if (bench == "testmode") test_mode();
      else one_row(1501.0);
    join_none
    at(stop);

    if (unknown_levels != 0) $fatal(1, "%0d unknown output levels", unknown_levels);
    if (change_time.size() == 0) $fatal(1, "the sequencer never changed an output");

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot write %s", path);
    $fwrite(file, "* wascol_seq outputs for the %s bench, written by tb/wascol_seq_stimulus.sv\n", bench);
    $fwrite(file, "* through %0d ns, with the 200 Ohm source resistors into the column's drivers\n",
            int'(stop));
    for (int k = 0; k < (bench == "testmode" ? OUTPUTS : SWITCHES); k++)
      write_source(file, k);
    $fclose(file);
    $display("%s: %0d output edges through %0d ns", path, change_time.size(), int'(stop));
    $finish;
  end

endmodule
