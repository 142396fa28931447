// Long burst sequences through the model: each burst wakes the channel with its own IX and VY,
// and OUT is sampled 2.5 us after EN and again at the end of the burst. A reading passes within
// 1 % of IX x 10 kOhm plus the model's own static error at that point.
`timescale 1ns / 10ps

module bursts_tb;

  localparam int POINTS = 4;
  localparam int VALUES = 19;
  localparam real NOMINAL = 10e3;
  localparam real DEADLINE = 2500.0;  // ns

  logic clk, en;
  real ix, vy;
  real t_ready, t_release, x_rest, x_dip, t_dip, x_spike, t_spike, i_slew, x_tail, t_windup, t_loop;
  real gain_error, offset, rx, rs, t_s, slew, t_buffer, offset_buffer;
  real out;
  /* verilator lint_off UNUSEDSIGNAL */
  real x, iz, s;
  logic ready, released;
  /* verilator lint_on UNUSEDSIGNAL */

  biltrac #(.DT(1e-9)) model (.*);

  // parameter table: IX, VY and the model's inputs at the four ends of the range
  real point_ix[POINTS], point_vy[POINTS], table_values[POINTS][VALUES], value[VALUES];
  int unsigned state;
  int bursts, samples, failures;

  always #0.5 clk = ~clk;

  function automatic real uniform();
    state ^= state << 13;
    state ^= state >> 17;
    state ^= state << 5;
    return real'(state) / 4294967296.0;
  endfunction

  task automatic read_table(string name);
    integer file, count, row;
    string line;
    file = $fopen(name, "r");
    if (file == 0) $fatal(1, "cannot read %s", name);
    row = 0;
    while (!$feof(file) && row < POINTS) begin
      count = $fgets(line, file);
      if (count == 0 || line.len() < 2 || line[0] == "#") continue;
      count = $sscanf(line, "%f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f %f",
                      point_ix[row], point_vy[row], table_values[row][0], table_values[row][1],
                      table_values[row][2], table_values[row][3], table_values[row][4], table_values[row][5],
                      table_values[row][6], table_values[row][7], table_values[row][8], table_values[row][9],
                      table_values[row][10], table_values[row][11], table_values[row][12],
                      table_values[row][13], table_values[row][14], table_values[row][15],
                      table_values[row][16], table_values[row][17], table_values[row][18]);
      if (count != VALUES + 2) $fatal(1, "%s: row %0d holds %0d numbers, not %0d", name, row + 1, count, VALUES + 2);
      row++;
    end
    $fclose(file);
    if (row != POINTS) $fatal(1, "%s: %0d rows, not %0d", name, row, POINTS);
  endtask

  // bilinear in log IX and VY between the rows (2 uA, 0.8 V), (2 uA, 2.0 V), (100 uA, 0.8 V), (100 uA, 2.0 V)
  task automatic interpolate(real current, real voltage);
    real a, b;
    a = ($ln(current) - $ln(point_ix[0])) / ($ln(point_ix[2]) - $ln(point_ix[0]));
    b = (voltage - point_vy[0]) / (point_vy[1] - point_vy[0]);
    for (int k = 0; k < VALUES; k++)
      value[k] = (1 - a) * (1 - b) * table_values[0][k] + (1 - a) * b * table_values[1][k]
               + a * (1 - b) * table_values[2][k] + a * b * table_values[3][k];
    t_ready = value[0]; t_release = value[1]; x_rest = value[2]; x_dip = value[3];
    t_dip = value[4]; x_spike = value[5]; t_spike = value[6]; i_slew = value[7];
    x_tail = value[8]; t_windup = value[9]; t_loop = value[10]; gain_error = value[11];
    offset = value[12]; rx = value[13]; rs = value[14]; t_s = value[15];
    slew = value[16]; t_buffer = value[17]; offset_buffer = value[18];
  endtask

  task automatic check(real reading, real time_ns);
    real expected, allowed;
    expected = ix * NOMINAL;
    allowed = 0.01 * expected + (ix * rs * (1 + gain_error) + offset_buffer - expected > 0
              ? ix * rs * (1 + gain_error) + offset_buffer - expected
              : expected - ix * rs * (1 + gain_error) - offset_buffer);
    samples++;
    if ((reading > expected ? reading - expected : expected - reading) > allowed) begin
      failures++;
      if (failures <= 10)
        $display("miss: burst %0d at %0.1f ns, IX %g A, VY %g V: OUT %g V against %g V +- %g V",
                 bursts, time_ns, ix, vy, reading, expected, allowed);
    end
  endtask

  initial begin
    string params;
    int count;
    clk = 1'b0;
    en = 1'b0;
    if (!$value$plusargs("params=%s", params)) $fatal(1, "no +params");
    if (!$value$plusargs("bursts=%d", count)) $fatal(1, "no +bursts");
    if (!$value$plusargs("seed=%d", state) || state == 0) $fatal(1, "no +seed, or 0");
    read_table(params);

    for (bursts = 0; bursts < count; bursts++) begin
      real burst_ns, gap_ns;
      ix = 2e-6 * $exp(uniform() * $ln(50.0));
      vy = 0.8 + 1.2 * uniform();
      burst_ns = 3000.0 + 9000.0 * uniform();
      gap_ns = 500.0 + 4500.0 * uniform();
      interpolate(ix, vy);

      #(gap_ns) en = 1'b1;
      #(DEADLINE) check(out, DEADLINE);
      #(burst_ns - DEADLINE) check(out, burst_ns);
      en = 1'b0;
    end

    $display("bursts = %0d", bursts);
    $display("samples = %0d", samples);
    $display("failures = %0d", failures);
    if (failures > 0) $fatal(1, "%0d of %0d readings missed", failures, samples);
    $finish;
  end

endmodule
