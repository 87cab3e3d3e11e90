`timescale 1ns / 1ps

`ifndef MODEL_TOP
`define MODEL_TOP biquad_rnm
`endif

module model_tb;

  parameter real STEP_NS = 10.0;

  localparam real PI = 3.14159265358979323846;

  real        vdd, vss, ibias, vin, vout, vcm;
  logic [2:0] mode;
  logic [4:0] trim;

  `MODEL_TOP #(.STEP_NS(STEP_NS)) dut (.*);

  real    supply = 1.2;
  real    amplitude = 0.02;
  real    settle_ms = 3.0;
  real    first_settle_ms = 6.0;
  real    window_ms = 2.0;
  int     mode_code = 1;
  int     trim_code = 13;
  string  tone_file;
  real    frequencies[$];

  // least-squares fit of offset, cosine and sine, with vout taken about mid-supply
  real    sums[0:2][0:3];

  task automatic read_tones();
    int  file, count;
    real value;
    if (!$value$plusargs("tones=%s", tone_file)) $fatal(1, "error: no +tones=FILE with one frequency in Hz a line");
    file = $fopen(tone_file, "r");
    if (file == 0) $fatal(1, "error: cannot open %s", tone_file);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) break;
      if (!(value > 0.0)) $fatal(1, "error: frequency %g in %s is not positive", value, tone_file);
      frequencies.push_back(value);
    end
    $fclose(file);
    if (frequencies.size() == 0) $fatal(1, "error: %s holds no frequency", tone_file);
  endtask

  function automatic void solve3(input real matrix[0:2][0:3], output real offset, output real cosine,
                                 output real sine);
    real a[0:2][0:3];
    real factor;
    a = matrix;
    for (int pivot = 0; pivot < 3; pivot++) begin
      for (int row = pivot + 1; row < 3; row++) begin
        factor = a[row][pivot] / a[pivot][pivot];
        for (int k = pivot; k < 4; k++) a[row][k] -= factor * a[pivot][k];
      end
    end
    for (int row = 2; row >= 0; row--) begin
      for (int k = row + 1; k < 3; k++) a[row][3] -= a[row][k] * a[k][3];
      a[row][3] /= a[row][row];
    end
    offset = a[0][3];
    cosine = a[1][3];
    sine = a[2][3];
  endfunction

  task automatic run_tone(input real frequency, input real settle_ns);
    real start, elapsed, omega, window_ns, cosine, sine, sample, mid, offset;
    real basis[0:2];
    int  periods;
    longint steps, total;

    omega = 2.0 * PI * frequency * 1.0e-9;
    periods = $rtoi($ceil(window_ms * 1.0e6 * frequency * 1.0e-9));
    if (periods < 1) periods = 1;
    window_ns = periods / (frequency * 1.0e-9);
    total = longint'($ceil((settle_ns + window_ns) / STEP_NS));
    steps = longint'($ceil(settle_ns / STEP_NS));
    for (int row = 0; row < 3; row++) for (int k = 0; k < 4; k++) sums[row][k] = 0.0;
    start = $realtime;
    mid = 0.5 * supply;

    // vin is set for the model's next update, half a step ahead, and vout is read as of then
    for (longint step = 0; step < total; step++) begin
      elapsed = $realtime - start + 0.5 * STEP_NS;
      cosine = $cos(omega * elapsed);
      sine = $sin(omega * elapsed);
      vin = mid + amplitude * sine;
      if (step >= steps && step < steps + longint'($rtoi(window_ns / STEP_NS + 0.5))) begin
        sample = vout - mid;
        basis[0] = 1.0;
        basis[1] = cosine;
        basis[2] = sine;
        for (int row = 0; row < 3; row++) begin
          for (int k = 0; k < 3; k++) sums[row][k] += basis[row] * basis[k];
          sums[row][3] += basis[row] * sample;
        end
      end
      #(STEP_NS);
    end

    // vout = c + a cos + b sin against vin = A sin gives the ratio (b + j a) / A
    solve3(sums, offset, cosine, sine);
    $display("tone %.12e %.12e %.12e %.12e", frequency, sine / amplitude, cosine / amplitude, offset + mid);
  endtask

  initial begin
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("settle_ms=%f", settle_ms));
    void'($value$plusargs("first_settle_ms=%f", first_settle_ms));
    void'($value$plusargs("window_ms=%f", window_ms));
    void'($value$plusargs("mode=%d", mode_code));
    void'($value$plusargs("trim=%d", trim_code));
    read_tones();

    vdd = supply;
    vss = 0.0;
    ibias = 1.0e-6;
    vin = 0.5 * supply;
    mode = mode_code[2:0];
    trim = trim_code[4:0];
    $display("model step %g ns, vdd %g V, mode %0d, trim %0d, %0d tones", STEP_NS, supply, mode_code,
             trim_code, frequencies.size());

    foreach (frequencies[index])
      run_tone(frequencies[index], (index == 0 ? first_settle_ms : settle_ms) * 1.0e6);
    $display("vcm %.12e", vcm);
    $display("done");
    $finish;
  end

endmodule
