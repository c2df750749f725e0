`timescale 1ns/1ps

module copsa_sense_model #(
  parameter integer INSTANCE = 0
) (
  input real bl,
  input real blb,
  input logic eq,
  input logic sae_g,
  input logic \force ,
  input logic pd_bias,
  output logic q
);

  // typical corner, from the model bench at tt
  real offset_mean_mv = -0.059;
  real offset_sigma_mv = 3.26;
  real gain = 9.98;
  real tau_ns = 2.97;
  real vsat_mv = 1261.0;
  real t0_ns = 0.1365;
  real tau_l_ns = 0.0438;
  real v1_mv = 624.4;
  real t_set_ns = 0.190;
  real t_reset_ns = 0.297;
  real v_miss_set_mv = 4.76;
  real v_slow_set_mv = 3.75;
  real t_miss_set_ns = 0.307;
  real tau_miss_set_ns = 0.193;
  real v_miss_reset_mv = 5.36;
  real v_slow_reset_mv = 4.35;
  real t_miss_reset_ns = 0.305;
  real tau_miss_reset_ns = 0.252;

  // read timing of the error probability, from clk rise
  real ramp_start_ns = 0.2;
  real ramp_end_ns = 3.2;
  real eq_release_ns = 1.68;
  real sae_ns = 3.815;
  real read_ns = 1.135;

  real offset_mv = 0.0;
  real u_mv = 0.0;
  real updated_ns = 0.0;
  real held_target_mv = 0.0;
  logic released = 1'b0;
  integer read_count = 0;
  logic data = 1'b0;

  // standard normal, Box-Muller from two uniform draws
  function automatic real normal_draw(input integer seed_in);
    integer seed;
    real u1;
    real u2;
    begin
      seed = seed_in;
      u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
      u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
      normal_draw = $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * 3.14159265358979 * u2);
    end
  endfunction

  initial begin
    integer seed;
    void'($value$plusargs("offset_mean_mv=%f", offset_mean_mv));
    void'($value$plusargs("offset_sigma_mv=%f", offset_sigma_mv));
    void'($value$plusargs("gain=%f", gain));
    void'($value$plusargs("tau_ns=%f", tau_ns));
    void'($value$plusargs("vsat_mv=%f", vsat_mv));
    void'($value$plusargs("t0_ns=%f", t0_ns));
    void'($value$plusargs("tau_l_ns=%f", tau_l_ns));
    void'($value$plusargs("v1_mv=%f", v1_mv));
    void'($value$plusargs("t_set_ns=%f", t_set_ns));
    void'($value$plusargs("t_reset_ns=%f", t_reset_ns));
    void'($value$plusargs("v_miss_set_mv=%f", v_miss_set_mv));
    void'($value$plusargs("v_slow_set_mv=%f", v_slow_set_mv));
    void'($value$plusargs("t_miss_set_ns=%f", t_miss_set_ns));
    void'($value$plusargs("tau_miss_set_ns=%f", tau_miss_set_ns));
    void'($value$plusargs("v_miss_reset_mv=%f", v_miss_reset_mv));
    void'($value$plusargs("v_slow_reset_mv=%f", v_slow_reset_mv));
    void'($value$plusargs("t_miss_reset_ns=%f", t_miss_reset_ns));
    void'($value$plusargs("tau_miss_reset_ns=%f", tau_miss_reset_ns));
    void'($value$plusargs("ramp_start_ns=%f", ramp_start_ns));
    void'($value$plusargs("ramp_end_ns=%f", ramp_end_ns));
    void'($value$plusargs("eq_release_ns=%f", eq_release_ns));
    void'($value$plusargs("sae_ns=%f", sae_ns));
    void'($value$plusargs("read_ns=%f", read_ns));
    offset_mv = offset_mean_mv;
    if ($value$plusargs("offset_seed=%d", seed))
      offset_mv = offset_mean_mv + offset_sigma_mv * normal_draw(seed + 7919 * INSTANCE);
  end

  // preamplifier: tau du/dt = gain (vd - Vos) - u, output v = vsat tanh(u / vsat)
  function automatic real limited_mv(input real u);
    real e;
    begin
      e = $exp(-2.0 * u / vsat_mv);
      limited_mv = vsat_mv * (1.0 - e) / (1.0 + e);
    end
  endfunction

  function automatic real preamp_mv();
    preamp_mv = limited_mv(u_mv);
  endfunction

  // exact for inputs held between events: the interval since the last event uses the inputs of that
  // interval, so every input change calls it
  task automatic advance();
    real now;
    begin
      now = $realtime;
      if (released && now > updated_ns)
        u_mv = u_mv + (held_target_mv - u_mv) * (1.0 - $exp(-(now - updated_ns) / tau_ns));
      updated_ns = now;
      released = (eq === 1'b0);
      held_target_mv = (pd_bias === 1'b0) ? gain * (1000.0 * (bl - blb) - offset_mv) : 0.0;
      if (!released)
        u_mv = 0.0;
    end
  endtask

  always @(bl or blb or eq or pd_bias) advance();

  // latch: t0 + tau_l ln(V1/|v|) after sae_g, t0 alone above V1
  function automatic real latch_ns(input real magnitude_mv);
    if (magnitude_mv >= v1_mv)
      latch_ns = t0_ns;
    else if (magnitude_mv <= 0.0)
      latch_ns = 1.0e9;
    else
      latch_ns = t0_ns + tau_l_ns * $ln(v1_mv / magnitude_mv);
  endfunction

  // output latch: t_set or t_reset after the latch. Below v_miss the losing latch output dips
  // through the output latch's input threshold, its first set or reset falls short, and q waits
  // t_miss + tau_miss ln(v_slow/|v|) longer below v_slow, and a share of t_miss that grows linearly
  // in ln|v| between v_miss and v_slow.
  function automatic real miss_ns(input real magnitude, input real v_miss, input real v_slow,
                                  input real t_miss, input real tau_miss);
    if (magnitude >= v_miss)
      miss_ns = 0.0;
    else if (magnitude <= v_slow)
      miss_ns = t_miss + tau_miss * $ln(v_slow / magnitude);
    else
      miss_ns = t_miss * $ln(v_miss / magnitude) / $ln(v_miss / v_slow);
  endfunction

  function automatic real q_delay_ns(input real v_mv);
    real magnitude;
    begin
      magnitude = (v_mv < 0.0) ? -v_mv : v_mv;
      if (magnitude <= 0.0)
        q_delay_ns = 1.0e9;
      else if (v_mv > 0.0)
        q_delay_ns = t_set_ns + latch_ns(magnitude)
                     + miss_ns(magnitude, v_miss_set_mv, v_slow_set_mv, t_miss_set_ns, tau_miss_set_ns);
      else
        q_delay_ns = t_reset_ns + latch_ns(magnitude)
                     + miss_ns(magnitude, v_miss_reset_mv, v_slow_reset_mv, t_miss_reset_ns, tau_miss_reset_ns);
    end
  endfunction

  always @(posedge sae_g) begin
    real v;
    advance();
    v = preamp_mv();
    read_count = read_count + 1;
    fork
      settle(read_count, v > 0.0, q_delay_ns(v));
    join_none
  end

  always @(negedge sae_g) read_count = read_count + 1;

  // a read still deciding when sae_g falls is dropped and q keeps its data
  task automatic settle(input integer read, input logic value, input real delay_ns);
    begin
      #(delay_ns);
      if (read == read_count && sae_g === 1'b1)
        data = value;
    end
  endtask

  assign q = (\force  === 1'b0) ? data : 1'b0;

  // read-error probability
  function automatic real erfc(input real x);
    // Chebyshev fit of Numerical Recipes in C, section 6.2 (erfcc), relative error below 1.2e-7
    real z;
    real t;
    real r;
    begin
      z = (x < 0.0) ? -x : x;
      t = 1.0 / (1.0 + 0.5 * z);
      r = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418
          + t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587
          + t * (-0.82215223 + t * 0.17087277)))))))));
      erfc = (x >= 0.0) ? r : 2.0 - r;
    end
  endfunction

  // preamplifier output at sae per mV of differential ramped over the wordline window
  function automatic real gain_at_sae();
    real u;
    real t;
    real share;
    real dt;
    begin
      u = 0.0;
      dt = 0.001;
      for (t = eq_release_ns; t < sae_ns; t = t + dt) begin
        share = (t + dt / 2 - ramp_start_ns) / (ramp_end_ns - ramp_start_ns);
        if (share > 1.0)
          share = 1.0;
        u = u + (gain * share - u) * (1.0 - $exp(-dt / tau_ns));
      end
      gain_at_sae = u;
    end
  endfunction

  // the same for an input present from the release, as a static offset is
  function automatic real step_gain_at_sae();
    step_gain_at_sae = gain * (1.0 - $exp(-(sae_ns - eq_release_ns) / tau_ns));
  endfunction

  // least differential beyond the threshold that decides before q is read, by bisection on ln|v|
  function automatic real slow_margin_mv(input integer polarity);
    real low;
    real high;
    real middle;
    integer step;
    begin
      low = -6.0;
      high = 4.0;
      if (q_delay_ns(polarity * 10.0 ** high) > read_ns)
        slow_margin_mv = 1.0e9;
      else if (q_delay_ns(polarity * 10.0 ** low) <= read_ns)
        slow_margin_mv = 0.0;
      else begin
        for (step = 0; step < 60; step = step + 1) begin
          middle = (low + high) / 2.0;
          if (q_delay_ns(polarity * 10.0 ** middle) > read_ns)
            low = middle;
          else
            high = middle;
        end
        slow_margin_mv = 10.0 ** high / gain_at_sae();
      end
    end
  endfunction

  // A read's threshold on the ramped differential is Vos step_gain/gain at sae. A read of +dv
  // fails for a threshold above dv - margin, a read of -dv for one below margin - dv.
  function automatic real error_probability(input real dv_mv, input integer polarity);
    real referral;
    real distance;
    begin
      referral = step_gain_at_sae() / gain_at_sae();
      distance = dv_mv - polarity * referral * offset_mean_mv - slow_margin_mv(polarity);
      error_probability = 0.5 * erfc(distance / (referral * offset_sigma_mv * 1.4142135623731));
    end
  endfunction

  // sae_g to q for a differential of either sign ramped over the wordline window, offset at its mean
  function automatic real sense_delay_ns(input real dv_mv);
    sense_delay_ns = q_delay_ns(limited_mv(gain_at_sae() * dv_mv - step_gain_at_sae() * offset_mean_mv));
  endfunction

  task report_error_probability(input real dv_mv);
    $display("error_prob dv_mv=%0g plus=%0.8e minus=%0.8e", dv_mv,
             error_probability(dv_mv, 1), error_probability(dv_mv, -1));
  endtask

endmodule
