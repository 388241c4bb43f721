`timescale 1ns/1ps
// Real-number model of the wascol column, from the pixel to the buffered output.
//
// The pixel integrates its current on Cint from Vr once rst falls. When the
// amplifier reset opens, and again at sel in a normal row or at the Vref step
// in the test mode, the charge amplifier heads for the charge-conservation level
// V0 as V0 + (Vstart - V0) exp(-t/tau), and the held output is that value at
// the falling edge of sample. A selected row also brings a fixed charge Qsel (the
// select's channel charge, read as a row's charge at Vr = Vref), which leaves
// the amplifier's reset level alone. Charge on the bus capacitance Cx
// enters only through a change of Vref since the amplifier reset, which is the
// test mode. The amplifier's gain is finite, so vg settles off Vref by the
// amplifier's input at its output level, and every capacitor at vg carries that
// too: V0' = V0 + (Vin(V0') - Vin(Vzero)) (CA + CX + CINT) / CA, which is
// V0 - (V0 - Vzero) / (A beta) with A the amplifier's gain from its zero-charge
// level Vzero. Vin comes from a table against the held output level. Every
// parameter is an effective value that the model bench takes from block runs
// at one corner; the defaults are only a typical set, with infinite gain.
module wascol_model #(
  parameter real CINT     = 510e-15,  // effective integration capacitance, F
  parameter real CA       = 500e-15,  // effective feedback capacitance, F
  parameter real CX       = 1.75e-12, // capacitance at vg except Ca, F
  parameter real OFFSET   = 0.0,      // settled output offset, V
  parameter real Q_SELECT = 0.0,      // fixed charge of a selected row into vg, C
  parameter real TAU      = 20e-9,    // settling time constant, s
  // file of "level_v input_v" lines, rising in level; untyped,
  // because Icarus cannot pass a string-typed parameter on to an instance
  parameter INPUT_TABLE = ""
) (
  input  real  vr,
  input  real  vref,
  input  real  i_pix,    // current that discharges Cint, A
  input  logic amp_rst,
  input  logic sel,
  input  logic rst,
  input  logic sample,
  output real  amp_out,
  output real  out
);

  localparam real NS = 1e-9;
  localparam int TABLE_MAX = 64;

  real  table_level [0:TABLE_MAX-1];
  real  table_input [0:TABLE_MAX-1];
  int   table_size;
  real  vin_zero;        // amplifier input at the zero-charge level

  real  t_release;       // pixel reset release
  real  t_select;
  real  pix_at_select;   // pixel level as the row is selected
  real  vref_at_reset;   // Vref as the amplifier reset opens
  real  v_start;         // amplifier output at the sample edge
  real  t_start;
  logic selected;

  function automatic real now();
    return $realtime * NS;
  endfunction

  // Pixel: Cint discharged from Vr by the pixel current
  function automatic real pixel_level(input real t);
    return rst ? vr : vr - i_pix * (t - t_release) / CINT;
  endfunction

  always @(negedge rst) t_release = now();

  always @(posedge sel) begin
    t_select = now();
    pix_at_select = pixel_level(t_select);
    selected = 1'b1;
  end

  // Amplifier input (vg - vref) at an output level, by straight lines between
  // the table's points and beyond its ends
  function automatic real amplifier_input(input real level);
    int k;
    if (table_size < 2)
      return 0.0;
    k = 0;
    while (k < table_size - 2 && level > table_level[k + 1])
      k++;
    return table_input[k] + (table_input[k + 1] - table_input[k])
           * (level - table_level[k]) / (table_level[k + 1] - table_level[k]);
  endfunction

  // Settled output: charge on Ca from Cx and, once selected, from Cint, then
  // the finite gain's share, taken four times to land on its own level
  function automatic real settled_level(input real t);
    real v0, c_total, level;
    v0 = vref - (CX / CA) * (vref_at_reset - vref) + OFFSET;
    c_total = CA + CX;
    if (selected) begin
      v0 = v0 - (CINT / CA) * (pix_at_select - vref) - Q_SELECT / CA
           + i_pix * (t - t_select) / CA;
      c_total = c_total + CINT;
    end
    level = v0;
    repeat (4)
      level = v0 + (amplifier_input(level) - vin_zero) * c_total / CA;
    return level;
  endfunction

  function automatic real amplifier_level(input real t);
    real v0;
    v0 = settled_level(t);
    return v0 + (v_start - v0) * $exp(-(t - t_start) / TAU);
  endfunction

  // Amplifier reset
  always @(amp_rst or vref) begin
    if (amp_rst) begin
      vref_at_reset = vref;
      vin_zero = amplifier_input(vref + OFFSET);
      selected = 1'b0;
      amp_out = vref + OFFSET;
    end
  end

  // A new approach from the present output at each event that moves V0
  function automatic void restart();
    t_start = now();
    v_start = amp_out;
  endfunction

  always @(negedge amp_rst or posedge sel) restart();
  always @(vref) if (!amp_rst) restart();

  // Amplifier output, updated each nanosecond while it moves
  always #1 begin
    if (!amp_rst)
      amp_out = amplifier_level(now());
  end

  // Sample and hold
  always @(negedge sample) begin
    if (!amp_rst)
      out = amplifier_level(now());
  end

  // Amplifier input table
  initial begin
    int file;
    real level, input_v;
    table_size = 0;
    if (INPUT_TABLE != "") begin
      file = $fopen(INPUT_TABLE, "r");
      if (file == 0)
        $fatal(1, "wascol_model: cannot open %s", INPUT_TABLE);
      while (table_size < TABLE_MAX && $fscanf(file, "%f %f\n", level, input_v) == 2) begin
        if (table_size > 0 && level <= table_level[table_size - 1])
          $fatal(1, "wascol_model: %s does not rise in level at %f V", INPUT_TABLE, level);
        table_level[table_size] = level;
        table_input[table_size] = input_v;
        table_size++;
      end
      if (!$feof(file) || table_size < 2)
        $fatal(1, "wascol_model: %s is not two or more lines of level and input", INPUT_TABLE);
      $fclose(file);
    end
  end

  initial begin
    vin_zero = 0.0;
    out = 0.0;
    amp_out = 0.0;
    t_release = 0.0;
    t_select = 0.0;
    t_start = 0.0;
    v_start = 0.0;
    vref_at_reset = 0.0;
    pix_at_select = 0.0;
    selected = 1'b0;
  end

endmodule
