// Biltrac channel as real numbers, advanced one step of DT seconds on each clock edge.
// Voltages in V, currents in A, times in s. Each parameter comes from a block run of the
// model bench (benches/model.py) at the same corner and point; the run is named beside it.
`timescale 1ns / 10ps

module biltrac #(
  parameter real DT = 0.5e-9,
  parameter real CX = 5e-12        // photodiode capacitance at X, the bench's
) (
  input  logic clk,
  input  logic en,
  input  real  ix,                 // photodiode current into X
  input  real  vy,

  input  real  t_ready,            // EN to RDY (bias run)
  input  real  t_release,          // RDY to the release of M7 to M9 (conveyor run)
  input  real  x_rest,             // X - VY held by the clamp until release (conveyor run)
  input  real  x_dip,              // X's windup extreme after release, from its final level (conveyor run)
  input  real  t_dip,              // release to that extreme (conveyor run)
  input  real  x_spike,            // X's excursion on the way there, at release without one (conveyor run)
  input  real  t_spike,            // release to the spike (conveyor run)
  input  real  i_slew,             // largest current that pulls X back from the windup (conveyor run)
  input  real  x_tail,             // windup left in the loop, from its tail at the extreme (conveyor run)
  input  real  t_windup,           // time constant of that tail (conveyor run)
  input  real  t_loop,             // 1 / (2 pi fc) of the Y-to-X loop (conveyor run, 10 mV Y step)
  input  real  gain_error,         // IZ/IX - 1 (conveyor run, static)
  input  real  offset,             // VX - VY at no IX (conveyor run, static)
  input  real  rx,                 // chord of VX - VY over IX (conveyor runs at both ends of IX)
  input  real  rs,                 // S / IZ (Z mirror run)
  input  real  t_s,                // IZ step to S at 63 % of its step, a delay here (Z mirror run)
  input  real  slew,               // OUT slew rate into 2 pF (buffer run)
  input  real  t_buffer,           // OUT time constant once out of slew (buffer run)
  input  real  offset_buffer,      // OUT - S (buffer run)

  output real  x,
  output real  iz,
  output real  s,
  output real  out,
  output logic ready,
  output logic released
);

  localparam int DEPTH = 2048;

  real t_on, error;
  real line [DEPTH];
  int unsigned head;
  int lag;
  real since, error_next, x_next, iz_next, s_next, out_next, pull, drive;

  // X: clamped, then through its spike into the windup, then slewing back onto the windup's tail
  always_comb begin
    pull = 0.0;
    since = t_on - t_ready - t_release;
    if (since < 0.0)
      error_next = x_rest;
    else if (since < t_spike)
      error_next = x_rest + (x_spike - x_rest) * since / t_spike;
    else if (since < t_dip)
      error_next = x_spike + (x_dip - x_spike) * (since - t_spike) / (t_dip - t_spike);
    else begin
      pull = (x_tail * $exp(-(since - t_dip) / t_windup) - error) * DT / t_loop;
      error_next = error + limit(pull, i_slew * DT / CX);
    end
    x_next = vy + offset + rx * ix + error_next;
  end

  // Z: IX less what charges X, through the conveyor's gain; the mirror passes no negative current
  // and S follows it t_s later, since a starved mirror passes nothing until its nodes have moved
  always_comb begin
    iz_next = since < 0.0 ? 0.0 : (ix - CX * (x_next - x) / DT) * (1.0 + gain_error);
    lag = int'(t_s / DT);
    s_next = since < t_s ? 0.0 : rs * line[(head - lag) % DEPTH];
  end

  // buffer: first order, slew limited
  always_comb begin
    drive = (s + offset_buffer - out) * DT / t_buffer;
    out_next = out + limit(drive, slew * DT);
  end

  always_ff @(posedge clk) begin
    if (lag >= DEPTH) $fatal(1, "t_s of %g s is longer than the delay line", t_s);
    if (!en) begin
      t_on <= 0.0;
      error <= x_rest;
      x <= vy + x_rest;
      iz <= 0.0;
      s <= 0.0;
      out <= 0.0;
      ready <= 1'b0;
      released <= 1'b0;
    end else begin
      t_on <= t_on + DT;
      error <= error_next;
      x <= x_next;
      iz <= iz_next;
      s <= s_next;
      line[head % DEPTH] <= iz_next > 0.0 ? iz_next : 0.0;
      head <= head + 1;
      out <= out_next;
      ready <= t_on >= t_ready;
      released <= since >= 0.0;
    end
  end

  function automatic real limit(real value, real bound);
    return value > bound ? bound : (value < -bound ? -bound : value);
  endfunction

endmodule
