`timescale 1ns/1ps

module copsa_sense_model_tb;

  real vdd = 1.8;
  real eq_release_ns = 1.68;
  real sae_ns = 3.815;
  real observe_ns = 8.0;
  real bl;
  real blb;
  logic eq = 1'b1;
  logic sae_g = 1'b0;
  logic force_q = 1'b1;
  logic pd_bias = 1'b0;
  wire q;
  integer failures = 0;
  real probes[5] = '{2.0, 5.0, 10.0, 20.0, 35.0};

  copsa_sense_model dut (
    .bl(bl), .blb(blb), .eq(eq), .sae_g(sae_g), .\force (force_q), .pd_bias(pd_bias), .q(q)
  );

  // bitlines ramp from 0.2 ns after clk rise until 0.2 ns before the earliest sae
  task automatic ramp(input real dv_mv);
    real t;
    real share;
    begin
      for (t = 0.0; t < 3.2; t = t + 0.01) begin
        share = (t <= 0.2) ? 0.0 : (t - 0.2) / 3.0;
        bl = vdd - ((dv_mv < 0.0) ? -dv_mv : 0.0) * share / 1000.0;
        blb = vdd - ((dv_mv > 0.0) ? dv_mv : 0.0) * share / 1000.0;
        #0.01;
      end
      bl = vdd - ((dv_mv < 0.0) ? -dv_mv : 0.0) / 1000.0;
      blb = vdd - ((dv_mv > 0.0) ? dv_mv : 0.0) / 1000.0;
    end
  endtask

  // one read from clk rise; returns sae_g to the change of q, or -1 if q never changes
  task automatic read(input real dv_mv, output real delay_ns);
    real start;
    real sae_time;
    logic previous;
    begin
      start = $realtime;
      previous = q;
      fork
        ramp(dv_mv);
        #(eq_release_ns) eq = 1'b0;
        #(sae_ns) sae_g = 1'b1;
      join
      sae_time = start + sae_ns;
      delay_ns = -1.0;
      fork : watch
        begin
          wait (q !== previous);
          delay_ns = $realtime - sae_time;
          disable watch;
        end
        begin
          #(start + sae_ns + observe_ns - $realtime);
          disable watch;
        end
      join
      #(start + sae_ns + observe_ns - $realtime);
      sae_g = 1'b0;
      eq = 1'b1;
      bl = vdd;
      blb = vdd;
      #2.0;
    end
  endtask

  initial begin
    string path;
    integer file;
    real dv_mv;
    real delay_ns;

    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("eq_release_ns=%f", eq_release_ns));
    void'($value$plusargs("sae_ns=%f", sae_ns));
    void'($value$plusargs("observe_ns=%f", observe_ns));
    bl = vdd;
    blb = vdd;
    #1.0 force_q = 1'b0;
    #1.0;

    // sense delay at each differential of the points file, from q at the other value
    if ($value$plusargs("points=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("error: cannot open %0s", path);
        $finish_and_return(1);
      end
      while ($fscanf(file, "%f", dv_mv) == 1) begin
        read((dv_mv > 0.0) ? -200.0 : 200.0, delay_ns);
        if (q !== (dv_mv < 0.0)) begin
          $display("error: preset read failed ahead of %0g mV", dv_mv);
          failures = failures + 1;
        end
        read(dv_mv, delay_ns);
        if (delay_ns >= 0.0 && q !== (dv_mv > 0.0))
          failures = failures + 1;
        $display("delay dv_mv=%0g delay_ns=%0.5f predicted_ns=%0.5f q=%b", dv_mv, delay_ns,
                 dut.sense_delay_ns(dv_mv), q);
      end
      $fclose(file);
    end

    // force holds q low, and with the bias off no read decides
    force_q = 1'b1;
    #0.1 if (q !== 1'b0) failures = failures + 1;
    force_q = 1'b0;
    pd_bias = 1'b1;
    #0.1 read((q === 1'b1) ? -50.0 : 50.0, delay_ns);
    if (delay_ns >= 0.0) failures = failures + 1;
    pd_bias = 1'b0;

    foreach (probes[i]) dut.report_error_probability(probes[i]);
    $display("gain_at_sae_vv = %0.6f", dut.gain_at_sae());
    $display("step_gain_at_sae_vv = %0.6f", dut.step_gain_at_sae());
    $display("failures = %0d", failures);
    $finish_and_return(failures != 0);
  end

endmodule
