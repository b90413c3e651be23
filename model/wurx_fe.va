// Behavioural model of the wurx front end, with its parameters fitted from block runs.

`include "constants.vams"
`include "disciplines.vams"

// LNA
// Two half-paths from rf_in, each a complex gain at f0. The gain of a half-path follows its
// load: 1/G = y0 + b0 y1 + b1 y2 + b2 y3 + b3 y4, with b the trim bits, because each switched leg
// adds its admittance to the output node. A complex gain a + jb at f0 is written as
// a V + (b / w0) dV/dt, which holds near f0.
module wurx_lna_model(rf_in, out_cg, out_cs, trim0, trim1, trim2, trim3, vdd, vss);
  inout rf_in, out_cg, out_cs, trim0, trim1, trim2, trim3, vdd, vss;
  electrical rf_in, out_cg, out_cs, trim0, trim1, trim2, trim3, vdd, vss;

  parameter real f0 = 917e6 from (0:inf);
  parameter real g_in = 20e-3;        // input conductance
  parameter real c_in = 0.0;          // input capacitance, negative when inductive

  parameter real cg_y0_re = -0.25, cg_y0_im = 0.0;   // CG half-path, 1/G at code 0
  parameter real cg_y1_re = 0.0, cg_y1_im = 0.0;
  parameter real cg_y2_re = 0.0, cg_y2_im = 0.0;
  parameter real cg_y3_re = 0.0, cg_y3_im = 0.0;
  parameter real cg_y4_re = 0.0, cg_y4_im = 0.0;
  parameter real cs_y0_re = 0.25, cs_y0_im = 0.0;    // CS half-path, 1/G at code 0
  parameter real cs_y1_re = 0.0, cs_y1_im = 0.0;
  parameter real cs_y2_re = 0.0, cs_y2_im = 0.0;
  parameter real cs_y3_re = 0.0, cs_y3_im = 0.0;
  parameter real cs_y4_re = 0.0, cs_y4_im = 0.0;

  real w0, half, b0, b1, b2, b3;
  real y_re, y_im, y_mag2, g_re, g_im;
  real v_in, dv_in;

  analog begin
    w0 = 2 * `M_PI * f0;
    half = V(vdd, vss) / 2;
    b0 = V(trim0, vss) > half ? 1 : 0;
    b1 = V(trim1, vss) > half ? 1 : 0;
    b2 = V(trim2, vss) > half ? 1 : 0;
    b3 = V(trim3, vss) > half ? 1 : 0;

    // input
    v_in = V(rf_in, vss);
    dv_in = ddt(v_in);
    I(rf_in, vss) <+ g_in * v_in + c_in * dv_in;

    // CG half-path
    y_re = cg_y0_re + b0 * cg_y1_re + b1 * cg_y2_re + b2 * cg_y3_re + b3 * cg_y4_re;
    y_im = cg_y0_im + b0 * cg_y1_im + b1 * cg_y2_im + b2 * cg_y3_im + b3 * cg_y4_im;
    y_mag2 = y_re * y_re + y_im * y_im;
    g_re = y_re / y_mag2;
    g_im = -y_im / y_mag2;
    V(out_cg, vss) <+ g_re * v_in + g_im / w0 * dv_in;

    // CS half-path
    y_re = cs_y0_re + b0 * cs_y1_re + b1 * cs_y2_re + b2 * cs_y3_re + b3 * cs_y4_re;
    y_im = cs_y0_im + b0 * cs_y1_im + b1 * cs_y2_im + b2 * cs_y3_im + b3 * cs_y4_im;
    y_mag2 = y_re * y_re + y_im * y_im;
    g_re = y_re / y_mag2;
    g_im = -y_im / y_mag2;
    V(out_cs, vss) <+ g_re * v_in + g_im / w0 * dv_in;
  end
endmodule

// FOLLOWER
// Follower, mute switch and R1 as one transconductance with compression. The current into the
// mixer is i_max tanh(i / i_max), where i is the small-signal current gm V(in), so the third-order
// intercept at the input is 2 i_max / |gm|. A muted follower gives no current.
module wurx_fvf_model(in, out, mute, vdd, vss);
  inout in, out, mute, vdd, vss;
  electrical in, out, mute, vdd, vss;

  parameter real f0 = 917e6 from (0:inf);
  parameter real gm_re = 3e-3, gm_im = 0.0;   // current into the mixer per volt at in, at f0
  parameter real i_max = 1e-3 from (0:inf);   // compression current

  real w0, on, i_small;

  analog begin
    w0 = 2 * `M_PI * f0;
    on = V(mute, vss) > V(vdd, vss) / 2 ? 0 : 1;
    i_small = gm_re * V(in, vss) + gm_im / w0 * ddt(V(in, vss));
    I(out, vss) <+ -on * i_max * tanh(i_small / i_max);
  end
endmodule

// MIXER
// Double-balanced current commutator. Each input current leaves through r_sense to vss, which
// reads it, and is steered to if_p or if_n by m = tanh(k V(lo_p, lo_n) / v_lo). With a sine LO,
// m is a square wave with rounded edges, because the model has no transition or cross.
module wurx_mixer_model(i_p, i_n, lo_p, lo_n, if_p, if_n, vss);
  inout i_p, i_n, lo_p, lo_n, if_p, if_n, vss;
  electrical i_p, i_n, lo_p, lo_n, if_p, if_n, vss;

  parameter real sharpness = 10 from (0:inf);   // edges near 35 ps at 915 MHz
  parameter real v_lo = 1.8 from (0:inf);        // LO amplitude, lo_p against lo_n
  parameter real r_sense = 1 from (0:inf);

  real m, i_p_in, i_n_in;

  analog begin
    m = tanh(sharpness * V(lo_p, lo_n) / v_lo);
    i_p_in = V(i_p, vss) / r_sense;
    i_n_in = V(i_n, vss) / r_sense;
    I(i_p, vss) <+ i_p_in;
    I(i_n, vss) <+ i_n_in;
    I(if_p, vss) <+ -((1 + m) * i_p_in + (1 - m) * i_n_in) / 2;
    I(if_n, vss) <+ -((1 - m) * i_p_in + (1 + m) * i_n_in) / 2;
  end
endmodule

// TIA
// R2 parallel C2 around an OTA of finite gain with one pole, C1 at each input. The OTA
// inverts from if_p to out_p. Its differential output is held within the swing by a
// soft limiter whose leading distortion is of ninth order, so a clipping output adds
// no third-order products at small signals.
module wurx_tia_model(if_p, if_n, out_p, out_n, vss);
  inout if_p, if_n, out_p, out_n, vss;
  electrical if_p, if_n, out_p, out_n, vss;
  electrical x;

  parameter real r2 = 1.1e3 from (0:inf);
  parameter real c2 = 14.5e-12 from [0:inf);
  parameter real c1 = 1.8e-12 from [0:inf);
  parameter real gain = 1e3 from (0:inf);      // OTA, differential DC gain
  parameter real pole = 200e3 from (0:inf);    // OTA, pole in Hz
  parameter real swing = 0.8 from (0:inf);     // differential output, peak
  parameter real vcm = 0.5;

  real u, v_out;

  analog begin
    // feedback and input capacitance
    I(out_p, if_p) <+ V(out_p, if_p) / r2 + c2 * ddt(V(out_p, if_p));
    I(out_n, if_n) <+ V(out_n, if_n) / r2 + c2 * ddt(V(out_n, if_n));
    I(if_p, vss) <+ c1 * ddt(V(if_p, vss));
    I(if_n, vss) <+ c1 * ddt(V(if_n, vss));

    // OTA: V(x) = -gain V(if_p, if_n) / (1 + s / (2 pi pole))
    I(x, vss) <+ V(x, vss) + ddt(V(x, vss)) / (2 * `M_PI * pole) + gain * V(if_p, if_n);

    // output swing
    u = V(x, vss) / swing;
    v_out = swing * u / pow(1 + pow(u * u, 4), 0.125);
    V(out_p, vss) <+ vcm + v_out / 2;
    V(out_n, vss) <+ vcm - v_out / 2;
  end
endmodule
