`timescale 1ns / 1ps

module biquad_rnm #(
    // R1 and R2, R(code) = R0 (0.76 + 0.015484 code), with C_BODY along R0
    parameter real R0 = biquad_rnm_typical::R0,
    parameter real C_BODY = biquad_rnm_typical::C_BODY,
    parameter real C1 = biquad_rnm_typical::C1,
    parameter real C2 = biquad_rnm_typical::C2,

    // z_lowpass, Rg(code) = RG0 (0.76 + 0.015484 code), Cg(code) = CG_FIXED + CG_STEP code
    parameter real RG0 = biquad_rnm_typical::RG0,
    parameter real CG_FIXED = biquad_rnm_typical::CG_FIXED,
    parameter real CG_STEP = biquad_rnm_typical::CG_STEP,

    // process spread
    parameter real RPPD_SCALE = 1.0,
    parameter real BODY_SCALE = 1.0,
    parameter real MIM_SCALE = 1.0,

    // DDCC1 and DDCC2
    parameter real INTEGRATOR_TRACK_Y1 = biquad_rnm_typical::INTEGRATOR_TRACK_Y1,
    parameter real INTEGRATOR_TRACK_Y2 = biquad_rnm_typical::INTEGRATOR_TRACK_Y2,
    parameter real INTEGRATOR_TRACK_Y3 = biquad_rnm_typical::INTEGRATOR_TRACK_Y3,
    parameter real INTEGRATOR_BANDWIDTH = biquad_rnm_typical::INTEGRATOR_BANDWIDTH,
    parameter real INTEGRATOR_RESONANCE = biquad_rnm_typical::INTEGRATOR_RESONANCE,
    parameter real INTEGRATOR_RX = biquad_rnm_typical::INTEGRATOR_RX,
    parameter real INTEGRATOR_LX = biquad_rnm_typical::INTEGRATOR_LX,
    parameter real INTEGRATOR_RP = biquad_rnm_typical::INTEGRATOR_RP,
    parameter real INTEGRATOR_OFFSET = biquad_rnm_typical::INTEGRATOR_OFFSET,
    parameter real INTEGRATOR_Z_GAIN = biquad_rnm_typical::INTEGRATOR_Z_GAIN,
    parameter real INTEGRATOR_C_COPY = biquad_rnm_typical::INTEGRATOR_C_COPY,
    parameter real INTEGRATOR_C_ZA = biquad_rnm_typical::INTEGRATOR_C_ZA,
    parameter real INTEGRATOR_G_Z = biquad_rnm_typical::INTEGRATOR_G_Z,
    parameter real INTEGRATOR_C_Z = biquad_rnm_typical::INTEGRATOR_C_Z,
    parameter real INTEGRATOR_COPY_ERROR = biquad_rnm_typical::INTEGRATOR_COPY_ERROR,
    parameter real C_MILLER = biquad_rnm_typical::C_MILLER,

    // DDCC3 and DDCC4
    parameter real OUTPUT_TRACK_Y1 = biquad_rnm_typical::OUTPUT_TRACK_Y1,
    parameter real OUTPUT_TRACK_Y2 = biquad_rnm_typical::OUTPUT_TRACK_Y2,
    parameter real OUTPUT_TRACK_Y3 = biquad_rnm_typical::OUTPUT_TRACK_Y3,
    parameter real OUTPUT_BANDWIDTH = biquad_rnm_typical::OUTPUT_BANDWIDTH,
    parameter real OUTPUT_RESONANCE = biquad_rnm_typical::OUTPUT_RESONANCE,
    parameter real OUTPUT_OFFSET = biquad_rnm_typical::OUTPUT_OFFSET,
    parameter real REFERENCE_BANDWIDTH = biquad_rnm_typical::REFERENCE_BANDWIDTH,
    parameter real REFERENCE_RESONANCE = biquad_rnm_typical::REFERENCE_RESONANCE,
    parameter real REFERENCE_RX = biquad_rnm_typical::REFERENCE_RX,
    parameter real VCM_OFFSET = biquad_rnm_typical::VCM_OFFSET,

    // DDCC inputs on the filter nodes
    parameter real INTEGRATOR_C_Y2 = biquad_rnm_typical::INTEGRATOR_C_Y2,
    parameter real INTEGRATOR_C_Y3 = biquad_rnm_typical::INTEGRATOR_C_Y3,
    parameter real OUTPUT_C_Y1 = biquad_rnm_typical::OUTPUT_C_Y1,
    parameter real OUTPUT_C_Y3 = biquad_rnm_typical::OUTPUT_C_Y3,
    parameter real C_WIRE = biquad_rnm_typical::C_WIRE,
    parameter real PAIR_FIRST = biquad_rnm_typical::PAIR_FIRST,
    parameter real PAIR_STEP = biquad_rnm_typical::PAIR_STEP,
    parameter real PAIR_A [0:32] = biquad_rnm_typical::PAIR_A,
    parameter real PAIR_B [0:32] = biquad_rnm_typical::PAIR_B,

    // integration
    parameter int  SECTIONS = 12,
    parameter real STEP_NS = 10.0
) (
    input  real        vdd,
    input  real        vss,
    input  real        ibias,
    input  real        vin,
    output real        vout,
    output real        vcm,
    input  logic [2:0] mode,
    input  logic [4:0] trim
);

  localparam real STEP = STEP_NS * 1.0e-9;

  // each loop follows Gm/Cc, with Gm set by rppd degeneration and Cc a MIM capacitor
  localparam real LOOP_SCALE = RPPD_SCALE * MIM_SCALE;

  // every edge of tick is one step, half a step away from a testbench that works on whole steps
  logic tick;
  initial begin
    tick = 1'b0;
    #(STEP_NS / 2.0);
    forever #(STEP_NS) tick = ~tick;
  end

  logic enable;
  assign enable = (vdd - vss > 0.8) && (ibias > 0.2e-6);

  real tap;
  assign tap = 0.5 * (vdd + vss);

  // trim law
  real length, r_line, c_line, tau_z;
  always_comb begin
    length = 0.76 + 0.015484 * trim;
    r_line = RPPD_SCALE * R0 * length;
    c_line = BODY_SCALE * C_BODY * length;
    tau_z = RPPD_SCALE * RG0 * length * (MIM_SCALE * (CG_FIXED + CG_STEP * trim) + INTEGRATOR_C_ZA);
  end

  // mode muxes
  logic s1, s2, s3, s4;
  assign s1 = mode[2] | mode[1] | mode[0];
  assign s2 = !mode[2] && !mode[0];
  assign s3 = mode[2] | mode[1];
  assign s4 = mode[2];

  real n1, n2;
  real v1, v2, v3, v4;
  assign v1 = s1 ? vin : vcm;
  assign v2 = s2 ? vin : vcm;
  assign v3 = s3 ? vin : vcm;
  assign v4 = s4 ? n1 : vcm;

  // first integrator
  real drive1, x1, ix1, return1, iz1;
  ddcc_rnm #(
      .TRACK_Y1(INTEGRATOR_TRACK_Y1), .TRACK_Y2(INTEGRATOR_TRACK_Y2), .TRACK_Y3(INTEGRATOR_TRACK_Y3),
      .BANDWIDTH(INTEGRATOR_BANDWIDTH / LOOP_SCALE),
      .RESONANCE(INTEGRATOR_RESONANCE / $sqrt(LOOP_SCALE)), .OFFSET(INTEGRATOR_OFFSET),
      .Z_GAIN(INTEGRATOR_Z_GAIN), .C_COPY(MIM_SCALE * C_MILLER + INTEGRATOR_C_COPY),
      .COPY_ERROR(INTEGRATOR_COPY_ERROR), .PAIR_FIRST(PAIR_FIRST), .PAIR_STEP(PAIR_STEP),
      .PAIR_A(PAIR_A), .PAIR_B(PAIR_B), .STEP(STEP)
  ) ddcc1 (
      .tick, .enable, .vdd, .vss, .y1(v1), .y2(n1), .y3(n2), .vx(x1), .ix(ix1), .tau_z,
      .vdrive(drive1), .iz(iz1)
  );
  rppd_line_rnm #(.SECTIONS(SECTIONS), .R_SOURCE(INTEGRATOR_RX), .L_SOURCE(INTEGRATOR_LX * LOOP_SCALE),
                  .R_PARALLEL(INTEGRATOR_RP), .STEP(STEP)) r1 (
      .tick, .r_line, .c_line, .vsource(drive1), .vb(vcm), .vrest(tap), .va(x1), .ia(ix1), .ib(return1)
  );

  // second integrator
  real drive2, x2, ix2, return2, iz2;
  ddcc_rnm #(
      .TRACK_Y1(INTEGRATOR_TRACK_Y1), .TRACK_Y2(INTEGRATOR_TRACK_Y2), .TRACK_Y3(INTEGRATOR_TRACK_Y3),
      .BANDWIDTH(INTEGRATOR_BANDWIDTH / LOOP_SCALE),
      .RESONANCE(INTEGRATOR_RESONANCE / $sqrt(LOOP_SCALE)), .OFFSET(INTEGRATOR_OFFSET),
      .Z_GAIN(INTEGRATOR_Z_GAIN), .C_COPY(MIM_SCALE * C_MILLER + INTEGRATOR_C_COPY),
      .COPY_ERROR(INTEGRATOR_COPY_ERROR), .PAIR_FIRST(PAIR_FIRST), .PAIR_STEP(PAIR_STEP),
      .PAIR_A(PAIR_A), .PAIR_B(PAIR_B), .STEP(STEP)
  ) ddcc2 (
      .tick, .enable, .vdd, .vss, .y1(v2), .y2(n1), .y3(vcm), .vx(x2), .ix(ix2), .tau_z,
      .vdrive(drive2), .iz(iz2)
  );
  rppd_line_rnm #(.SECTIONS(SECTIONS), .R_SOURCE(INTEGRATOR_RX), .L_SOURCE(INTEGRATOR_LX * LOOP_SCALE),
                  .R_PARALLEL(INTEGRATOR_RP), .STEP(STEP)) r2 (
      .tick, .r_line, .c_line, .vsource(drive2), .vb(vcm), .vrest(tap), .va(x2), .ia(ix2), .ib(return2)
  );

  // output
  real drive3, unused3;
  ddcc_rnm #(
      .TRACK_Y1(OUTPUT_TRACK_Y1), .TRACK_Y2(OUTPUT_TRACK_Y2), .TRACK_Y3(OUTPUT_TRACK_Y3),
      .BANDWIDTH(OUTPUT_BANDWIDTH / LOOP_SCALE),
      .RESONANCE(OUTPUT_RESONANCE / $sqrt(LOOP_SCALE)), .OFFSET(OUTPUT_OFFSET),
      .PAIR_FIRST(PAIR_FIRST), .PAIR_STEP(PAIR_STEP), .PAIR_A(PAIR_A), .PAIR_B(PAIR_B), .STEP(STEP)
  ) ddcc3 (
      .tick, .enable, .vdd, .vss, .y1(n1), .y2(v3), .y3(v4), .vx(vout), .ix(0.0), .tau_z(0.0),
      .vdrive(drive3), .iz(unused3)
  );
  assign vout = drive3;

  // mid-supply reference, the divider tap on every input
  real drive4, unused4;
  ddcc_rnm #(
      .BANDWIDTH(REFERENCE_BANDWIDTH / LOOP_SCALE),
      .RESONANCE(REFERENCE_RESONANCE / $sqrt(LOOP_SCALE)), .OFFSET(VCM_OFFSET),
      .PAIR_FIRST(PAIR_FIRST), .PAIR_STEP(PAIR_STEP), .PAIR_A(PAIR_A), .PAIR_B(PAIR_B), .STEP(STEP)
  ) ddcc4 (
      .tick, .enable, .vdd, .vss, .y1(tap), .y2(tap), .y3(tap), .vx(vcm), .ix(0.0), .tau_z(0.0),
      .vdrive(drive4), .iz(unused4)
  );
  assign vcm = drive4 + REFERENCE_RX * (return1 + return2);

  // C1 and C2 nodes with every input and copy on them
  real c_node1, c_node2, load1_last, load2_last;
  bit  started;
  assign c_node1 = MIM_SCALE * C1 + C_WIRE + 2.0 * INTEGRATOR_C_Y2 + OUTPUT_C_Y1 + (s4 ? OUTPUT_C_Y3 : 0.0)
                   + INTEGRATOR_C_Z;
  assign c_node2 = MIM_SCALE * C2 + C_WIRE + INTEGRATOR_C_Y3 + INTEGRATOR_C_Z;

  // second-order Adams-Bashforth, so that the slow nodes add no half-step delay
  always @(tick) begin : nodes
    automatic real load1 = iz1 - INTEGRATOR_G_Z * (n1 - vcm);
    automatic real load2 = iz2 - INTEGRATOR_G_Z * (n2 - vcm);
    if (!started) begin
      n1 <= tap;
      n2 <= tap;
      load1_last <= 0.0;
      load2_last <= 0.0;
      started <= 1'b1;
    end else begin
      n1 <= n1 + STEP / c_node1 * (1.5 * load1 - 0.5 * load1_last);
      n2 <= n2 + STEP / c_node2 * (1.5 * load2 - 0.5 * load2_last);
      load1_last <= load1;
      load2_last <= load2;
    end
  end

endmodule
