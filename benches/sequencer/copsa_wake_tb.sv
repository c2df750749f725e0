`timescale 1ns / 1ps

module copsa_wake_tb;

  localparam int N = 4;
  localparam real PERIOD = 10.0;
  localparam real VDD = 1.8;

  // a cell pulls one bitline 100 mV down over the wordline window
  localparam real WL_START = 0.2;
  localparam real WL_END = 3.5;
  localparam int WL_STEPS = 33;
  localparam real SWING = 0.1;

  localparam real SAE_RISE = 3.7;
  localparam real BIAS_SETTLE = 23.0;
  localparam real LEAK_TIME = 30.0;

  // bits stored in the cells that are read in turn
  localparam logic [15:0] PATTERN = 16'b1010_0110_1100_0011;

  logic clk = 1'b0, sae = 1'b0, pd, bias_ok = 1'b0;
  logic pre_n, evaluate, eq, tail_en, sae_g, force_w, pd_bias, ready, q;
  real bl = 0.0, blb = 0.0;

  copsa_wake #(.N(N)) dut (
    .clk(clk), .sae(sae), .pd(pd), .bias_ok(bias_ok),
    .pre_n(pre_n), .evaluate(evaluate), .sae_g(sae_g), .\force (force_w), .pd_bias(pd_bias), .ready(ready)
  );

  copsa_release_delay delays (.evaluate(evaluate), .eq(eq), .tail_en(tail_en));

  copsa_sense_model sense (
    .bl(bl), .blb(blb), .eq(eq), .sae_g(sae_g), .\force (force_w), .pd_bias(pd_bias), .q(q)
  );

  integer checks = 0, failures = 0, data_checks = 0, cycle = 0;

  task automatic check(input logic ok, input string what);
    checks = checks + 1;
    if (ok !== 1'b1) begin
      failures = failures + 1;
      $display("FAIL %0.3f ns, cycle %0d: %s", $realtime, cycle, what);
    end
  endtask

  // clock and sense enable
  // sae falls with clk, in the same time step
  initial begin
    #(PERIOD);
    forever begin
      cycle = cycle + 1;
      clk = 1'b1;
      #(SAE_RISE) sae = 1'b1;
      #(PERIOD / 2 - SAE_RISE) begin
        clk = 1'b0;
        sae = 1'b0;
      end
      #(PERIOD / 2);
    end
  end

  // bitlines
  // The wordline is the request gated by ready, as in the column. Precharge restores both lines
  // while pre_n is low, and in a long power-down they leak away.
  task automatic read_cell(input logic bit_value);
    #(WL_START);
    repeat (WL_STEPS) begin
      #((WL_END - WL_START) / WL_STEPS);
      if (ready === 1'b1 && pre_n === 1'b1) begin
        if (bit_value)
          blb = blb - SWING / WL_STEPS;
        else
          bl = bl - SWING / WL_STEPS;
      end
    end
  endtask

  always @(posedge clk)
    fork
      read_cell(PATTERN[cycle % 16]);
    join_none

  always @(negedge pre_n) begin
    bl = VDD;
    blb = VDD;
  end

  always @(posedge pd) begin
    #(LEAK_TIME);
    if (pd === 1'b1) begin
      bl = 0.0;
      blb = 0.0;
    end
  end

  // expected ready
  // ready rises at the clk fall at which bias_ok has been sampled high at N consecutive
  // earlier falls, the latest of them two falls back (the synchroniser's two stages)
  logic [N+1:0] samples = '0;
  logic expected_ready = 1'b0;
  real last_fall = -1.0;

  always @(posedge pd) begin
    samples = '0;
    expected_ready = 1'b0;
  end

  always @(negedge clk) begin
    last_fall = $realtime;
    if (pd === 1'b0) begin
      samples = {samples[N:0], bias_ok};
      if (&samples[N+1:2])
        expected_ready = 1'b1;
    end
    #0.2;
    check(ready === expected_ready, $sformatf("ready is %b after a clk fall, expected %b", ready, expected_ready));
  end

  // outputs in each phase
  logic read_valid = 1'b0;
  logic read_bit;

  always @(posedge clk) begin : phases
    logic active;
    read_valid = ready === 1'b1 && pd === 1'b0;
    read_bit = PATTERN[cycle % 16];

    #0.2;
    check(ready === expected_ready, $sformatf("ready is %b after a clk rise, expected %b", ready, expected_ready));

    #1.8;
    active = pd === 1'b0;
    check(pre_n === 1'b1, "pre_n high while clk is high");
    check(eq === !active, $sformatf("eq is %b with clk high and pd %b", eq, pd));
    check(sae_g === 1'b0, "sae_g low before sae");
    check(pd_bias === pd, "pd_bias follows pd");
    check(force_w === !(ready === 1'b1 && active), $sformatf("force is %b with ready %b and pd %b", force_w, ready, pd));

    #(SAE_RISE + 0.6 - 2.0);
    active = pd === 1'b0;
    check(sae_g === (ready === 1'b1 && active), $sformatf("sae_g is %b during sae with ready %b and pd %b", sae_g, ready, pd));

    #(PERIOD / 2 - SAE_RISE - 0.6 + 2.0);
    active = pd === 1'b0;
    check(pre_n === !active, $sformatf("pre_n is %b with clk low and pd %b", pre_n, pd));
    check(eq === 1'b1, "eq high while clk is low");
    check(sae_g === 1'b0, "sae_g low after sae");

    #(PERIOD / 2 - 2.0 - 0.1);
    read_valid = read_valid && pd === 1'b0;
    if (read_valid) begin
      data_checks = data_checks + 1;
      check(q === read_bit, $sformatf("q is %b, the cell holds %b", q, read_bit));
    end else if (ready !== 1'b1 || pd !== 1'b0) begin
      check(q === 1'b0, $sformatf("q is %b while ready is %b and pd %b", q, ready, pd));
    end
  end

  // edges that must never happen out of turn
  always @(posedge ready) begin
    check(clk === 1'b0 && sae === 1'b0 && pd === 1'b0, "ready rises with clk low, sae low and pd low");
    check($realtime - last_fall < 0.5, "ready rises at a clk fall");
  end

  always @(negedge ready)
    check(pd === 1'b1, "ready falls only with pd");

  always @(posedge sae_g)
    check(ready === 1'b1 && pd === 1'b0 && sae === 1'b1, "sae_g rises only with sae, once ready is high");

  always @(posedge q)
    check(ready === 1'b1 && pd === 1'b0, "q rises only once ready is high");

  // stimulus
  task automatic at_phase(input real offset);
    @(posedge clk);
    #(offset);
  endtask

  task automatic wake(input string label, input real offset, input real bias_delay);
    at_phase(offset);
    pd = 1'b0;
    fork
      begin
        #(bias_delay);
        if (pd === 1'b0)
          bias_ok = 1'b1;
      end
    join_none
  endtask

  // pd entry
  // The bias's nor takes bias_ok low with pd_bias, and every output settles without a clock.
  task automatic enter(input string label, input real offset);
    at_phase(offset);
    pd = 1'b1;
    bias_ok = 1'b0;
    #0.1;
    check(ready === 1'b0, {label, ": ready low at once"});
    check(force_w === 1'b1, {label, ": force high at once"});
    check(q === 1'b0, {label, ": q low at once"});
    check(sae_g === 1'b0, {label, ": sae_g low at once"});
    check(pd_bias === 1'b1, {label, ": pd_bias high at once"});
    check(pre_n === 1'b1, {label, ": precharge off at once"});
    check(eq === 1'b1, {label, ": equaliser on at once"});
    repeat (5) @(posedge clk);
  endtask

  task automatic wake_and_read(input string label, input real offset, input real bias_delay, input int reads);
    int judged;
    wake(label, offset, bias_delay);
    repeat (N + 4 + $rtoi(bias_delay / PERIOD)) @(negedge clk);
    check(ready === 1'b1, {label, ": ready high after the wake-up"});
    judged = data_checks;
    repeat (reads) @(posedge clk);
    #(PERIOD);
    check(data_checks - judged >= reads - 1, $sformatf("%s: %0d reads judged after ready", label, data_checks - judged));
  endtask

  initial begin
    // pd rises after time 0, so that the registers see the reset edge
    #1 pd = 1'b1;
    repeat (5) @(posedge clk);

    wake_and_read("release with clk high", 2.5, BIAS_SETTLE, 16);
    enter("pd entry in the wordline window", 1.5);

    wake_and_read("release with clk low", 7.5, BIAS_SETTLE, 16);
    enter("pd entry during sae", SAE_RISE + 0.5);

    wake_and_read("release just before a clk rise", PERIOD - 0.2, BIAS_SETTLE, 8);
    enter("pd entry with clk low", 7.5);

    wake_and_read("release just after a clk fall", PERIOD / 2 + 0.1, BIAS_SETTLE, 8);
    enter("pd entry as q is read", PERIOD - 0.3);

    wake_and_read("bias_ok late", 3.0, 150.0, 8);
    enter("pd entry after the late bias", 1.0);

    // bias_ok absent: ready never rises, q stays low and sae_g blocked, checked every cycle
    wake("bias_ok absent", 6.0, 1.0e6);
    repeat (30) @(posedge clk);
    check(ready === 1'b0, "bias_ok absent: ready still low after 30 cycles");
    enter("pd entry without bias", 2.5);

    // bias_ok drops after the synchroniser has passed it and before ready, so the count restarts
    wake("bias_ok drops", 2.5, BIAS_SETTLE);
    repeat (5) @(negedge clk);
    #1.0 bias_ok = 1'b0;
    #(2.5 * PERIOD) bias_ok = 1'b1;
    repeat (N + 4) @(negedge clk);
    check(ready === 1'b1, "bias_ok drops: ready high after the restarted count");
    repeat (8) @(posedge clk);
    enter("pd entry after the restart", 3.0);

    $display("sequencer_bench checks=%0d failures=%0d", checks, failures);
    $finish;
  end

  // a hung bench prints no summary
  initial begin
    #100000;
    $display("sequencer_bench stopped by its time limit");
    $finish;
  end

endmodule
