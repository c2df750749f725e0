`timescale 1ns / 1ps

module copsa_wake_reset_tb;

  localparam real VDD = 1.8;

  // every input and register starts unknown, as at power-up
  logic clk = 1'bx, sae = 1'bx, pd = 1'bx, bias_ok = 1'bx;
  logic pre_n, evaluate, eq, tail_en, sae_g, force_w, pd_bias, ready, q;
  real bl = VDD, blb = VDD;

  copsa_wake dut (
    .clk(clk), .sae(sae), .pd(pd), .bias_ok(bias_ok),
    .pre_n(pre_n), .evaluate(evaluate), .sae_g(sae_g), .\force (force_w), .pd_bias(pd_bias), .ready(ready)
  );

  copsa_release_delay delays (.evaluate(evaluate), .eq(eq), .tail_en(tail_en));

  copsa_sense_model sense (
    .bl(bl), .blb(blb), .eq(eq), .sae_g(sae_g), .\force (force_w), .pd_bias(pd_bias), .q(q)
  );

  localparam int OUTPUTS = 7;
  string names[OUTPUTS] = '{"pre_n", "eq", "sae_g", "force", "pd_bias", "ready", "q"};
  logic [OUTPUTS-1:0] unknown = '0;
  integer checks = 0;

  task automatic sample(input string when);
    logic [OUTPUTS-1:0] values;
    values = {q, ready, pd_bias, force_w, sae_g, eq, pre_n};
    for (int index = 0; index < OUTPUTS; index++) begin
      checks = checks + 1;
      if (values[index] !== 1'b0 && values[index] !== 1'b1) begin
        if (!unknown[index])
          $display("UNKNOWN %0.3f ns, %s: %s is %b", $realtime, when, names[index], values[index]);
        unknown[index] = 1'b1;
      end
    end
  endtask

  initial begin
    #5 pd = 1'b1;

    // clk, sae and bias_ok still unknown
    #1 sample("pd asserted, inputs unknown");
    #20 sample("pd held, inputs unknown");

    // a clock and sense enable that run during power-down
    bias_ok = 1'b0;
    repeat (4) begin
      clk = 1'b1;
      #1 sample("pd held, clk running, clk high");
      #2.7 sae = 1'b1;
      #0.5 sample("pd held, clk running, sae high");
      #0.8 begin
        clk = 1'b0;
        sae = 1'b0;
      end
      sample("pd held, clk running, clk low");
      #5;
    end

    // sense enable unknown and a bias that is still unknown
    sae = 1'bx;
    bias_ok = 1'bx;
    #3 sample("pd held, sae and bias_ok unknown");

    $display("sequencer_reset checks=%0d unknown_outputs=%0d", checks, $countones(unknown));
    $finish;
  end

endmodule
