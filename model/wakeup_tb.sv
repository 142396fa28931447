// One wake-up of the model at one point: EN rises at 200 ns; time, OUT, X, S and IZ are written every 2 ns.
// Every parameter comes as a plusarg (+name=value, SI units); a missing one stops the run.
`timescale 1ns / 10ps

module wakeup_tb;

  logic clk, en;
  real ix, vy;
  real t_ready, t_release, x_rest, x_dip, t_dip, x_spike, t_spike, i_slew, x_tail, t_windup, t_loop;
  real gain_error, offset, rx, rs, t_s, slew, t_buffer, offset_buffer;
  real x, iz, s, out;
  /* verilator lint_off UNUSEDSIGNAL */
  logic ready, released;
  /* verilator lint_on UNUSEDSIGNAL */
  string trace;
  integer file, missing = 0;

  biltrac model (.*);

  function automatic real arg(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value)) begin
      $display("Error: no +%s", name);
      missing++;
    end
    return value;
  endfunction

  always #0.25 clk = ~clk;

  initial begin
    clk = 1'b0;
    en = 1'b0;
    ix = arg("ix"); vy = arg("vy");
    t_ready = arg("t_ready"); t_release = arg("t_release");
    x_rest = arg("x_rest"); x_dip = arg("x_dip"); t_dip = arg("t_dip");
    x_spike = arg("x_spike"); t_spike = arg("t_spike"); i_slew = arg("i_slew");
    x_tail = arg("x_tail"); t_windup = arg("t_windup"); t_loop = arg("t_loop");
    gain_error = arg("gain_error"); offset = arg("offset"); rx = arg("rx");
    rs = arg("rs"); t_s = arg("t_s");
    slew = arg("slew"); t_buffer = arg("t_buffer"); offset_buffer = arg("offset_buffer");
    if (!$value$plusargs("trace=%s", trace)) begin
      $display("Error: no +trace");
      missing++;
    end
    if (missing > 0) $fatal(1, "%0d plusargs missing", missing);

    file = $fopen(trace, "w");
    if (file == 0) $fatal(1, "cannot write %s", trace);
    fork
      #200 en = 1'b1;
    join_none
    repeat (4000) begin
      #2 $fdisplay(file, "%.6e %.9e %.9e %.9e %.9e", $realtime * 1e-9, out, x, s, iz);
    end
    $fclose(file);
    $finish;
  end

endmodule
