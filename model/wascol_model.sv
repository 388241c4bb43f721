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
// test mode. Every parameter is an effective value that the model bench takes
// from block runs at one corner; the defaults are only a typical set.
module wascol_model #(
  parameter real CINT     = 510e-15,  // effective integration capacitance, F
  parameter real CA       = 500e-15,  // effective feedback capacitance, F
  parameter real CX       = 1.75e-12, // capacitance at vg except Ca, F
  parameter real OFFSET   = 0.0,      // settled output offset, V
  parameter real Q_SELECT = 0.0,      // fixed charge of a selected row into vg, C
  parameter real TAU      = 20e-9     // settling time constant, s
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

  // Settled output: charge on Ca from Cx and, once selected, from Cint
  function automatic real settled_level(input real t);
    real v0;
    v0 = vref - (CX / CA) * (vref_at_reset - vref) + OFFSET;
    if (selected)
      v0 = v0 - (CINT / CA) * (pix_at_select - vref) - Q_SELECT / CA
           + i_pix * (t - t_select) / CA;
    return v0;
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

  initial begin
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
