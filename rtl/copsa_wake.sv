`timescale 1ns / 1ps

module copsa_wake #(
  parameter int N = 4
) (
  input  logic clk,
  input  logic sae,
  input  logic pd,
  input  logic bias_ok,
  output logic pre_n,
  output logic evaluate,
  output logic sae_g,
  output logic \force ,
  output logic pd_bias,
  output logic ready
);

  localparam int WIDTH = N > 1 ? $clog2(N) : 1;

  logic pd_n, clkn_g, gclk, ready_q;
  logic sae_n;
  logic [1:0] sync;
  logic [WIDTH-1:0] count;

  // clock block
  // clk goes on the nand's upper nmos and pd_n on the lower one, so a running clk moves no
  // internal node while pd is high
  sky130_fd_sc_hd__inv_2 xpdb (.A(pd), .Y(pd_n));
  sky130_fd_sc_hd__nand2_1 xclkgate (.A(clk), .B(pd_n), .Y(clkn_g));

  // precharge and bias
  sky130_fd_sc_hd__nand2_2 xprecharge (.A(clkn_g), .B(pd_n), .Y(pre_n));
  sky130_fd_sc_hd__buf_1 xbias (.A(pd), .X(pd_bias));

  // evaluate, for copsa_release
  sky130_fd_sc_hd__inv_1 xevaluate (.A(clkn_g), .Y(evaluate));

  // sense enable
  // sae sits on the upper nmos, the late input, and the stage is kit cells because a mapped
  // and3_1 takes about 0.7 ns at ss into 40 fF
  sky130_fd_sc_hd__nand3_2 xsaenand (.A(sae), .B(ready), .C(pd_n), .Y(sae_n));
  sky130_fd_sc_hd__inv_4 xsaedrive (.A(sae_n), .Y(sae_g));

  // register clock
  // ready holds gclk high, so the registers stop once the wake-up is over. ready rises just
  // after a gclk rise, while gclk is already high, so the gate makes no runt pulse.
  sky130_fd_sc_hd__or2_1 xgclk (.A(clkn_g), .B(ready_q), .X(gclk));
  sky130_fd_sc_hd__buf_2 xready (.A(ready_q), .X(ready));

  // synchroniser, count and ready
  always_ff @(posedge gclk or negedge pd_n) begin
    if (!pd_n) begin
      sync <= '0;
      count <= '0;
      ready_q <= 1'b0;
    end else begin
      sync <= {sync[0], bias_ok};
      if (!sync[1])
        count <= '0;
      else if (count == WIDTH'(N - 1))
        ready_q <= 1'b1;
      else
        count <= count + 1'b1;
    end
  end

  assign \force = ~(ready_q & pd_n);

endmodule
