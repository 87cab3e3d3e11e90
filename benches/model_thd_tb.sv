`timescale 1ns / 1ps

`ifndef MODEL_TOP
`define MODEL_TOP biquad_rnm
`endif

module model_thd_tb;

  parameter real STEP_NS = 10.0;

  localparam real PI = 3.14159265358979323846;

  real        vdd, vss, ibias, vin, vout, vcm;
  logic [2:0] mode;
  logic [4:0] trim;

  `MODEL_TOP #(.STEP_NS(STEP_NS)) dut (.*);

  real    supply = 1.2;
  real    frequency = 1000.0;
  int     trim_code = 13;
  int     settle_periods = 10;
  int     kept_periods = 2;
  int     samples = 1000;
  string  amplitude_file;
  real    amplitudes[$];

  task automatic read_amplitudes();
    int  file, count;
    real value;
    if (!$value$plusargs("amplitudes=%s", amplitude_file))
      $fatal(1, "error: no +amplitudes=FILE with one peak amplitude in V a line");
    file = $fopen(amplitude_file, "r");
    if (file == 0) $fatal(1, "error: cannot open %s", amplitude_file);
    while (!$feof(file)) begin
      count = $fscanf(file, "%f\n", value);
      if (count != 1) break;
      if (!(value > 0.0)) $fatal(1, "error: amplitude %g in %s is not positive", value, amplitude_file);
      amplitudes.push_back(value);
    end
    $fclose(file);
    if (amplitudes.size() == 0) $fatal(1, "error: %s holds no amplitude", amplitude_file);
  endtask

  // whole periods of whole steps, and samples a whole number of steps apart, so that every
  // kept period holds exactly the same points of the input sine
  task automatic run_amplitude(input real amplitude);
    longint period_steps, stride, step;
    real    omega, elapsed;
    period_steps = longint'($rtoi(1.0e9 / (frequency * STEP_NS) + 0.5));
    stride = period_steps / longint'(samples);
    omega = 2.0 * PI * frequency * 1.0e-9;
    step = 0;

    // vin is set for the model's next update, half a step ahead
    for (int period = 0; period < settle_periods + kept_periods; period++) begin
      if (period >= settle_periods) $write("period %.6e %0d %0d", amplitude, period - settle_periods, samples);
      for (longint k = 0; k < period_steps; k++) begin
        elapsed = (real'(step) + 0.5) * STEP_NS;
        vin = 0.5 * supply + amplitude * $sin(omega * elapsed);
        if (period >= settle_periods && k % stride == 0) $write(" %.12e", vout - 0.5 * supply);
        step++;
        #(STEP_NS);
      end
      if (period >= settle_periods) $write("\n");
    end
  endtask

  initial begin
    void'($value$plusargs("vdd=%f", supply));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("trim=%d", trim_code));
    void'($value$plusargs("settle_periods=%d", settle_periods));
    void'($value$plusargs("kept_periods=%d", kept_periods));
    void'($value$plusargs("samples=%d", samples));
    read_amplitudes();
    if ($rtoi(1.0e9 / (frequency * STEP_NS) + 0.5) % samples != 0)
      $fatal(1, "error: %0d samples do not divide a period of %g Hz into whole steps of %g ns", samples,
             frequency, STEP_NS);

    vdd = supply;
    vss = 0.0;
    ibias = 1.0e-6;
    vin = 0.5 * supply;
    mode = 3'b001;
    trim = trim_code[4:0];
    $display("model step %g ns, vdd %g V, bp, trim %0d, %g Hz, %0d amplitudes, %0d settling and %0d kept periods",
             STEP_NS, supply, trim_code, frequency, amplitudes.size(), settle_periods, kept_periods);

    foreach (amplitudes[index]) run_amplitude(amplitudes[index]);
    $display("done");
    $finish;
  end

endmodule
