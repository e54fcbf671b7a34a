// StrongARM model testbench
`timescale 1ns / 1ps

module strongarm_tb;

  parameter real VICM_V = 0.9;
  parameter real HALF_PERIOD_NS = 2.0;

  real inp;
  real inn;
  reg clk;
  wire outp;
  wire outn;

  real vid_mv;
  real edge_ns;
  real rise_ns;
  reg risen;
  reg end_outp;
  reg end_outn;
  reg [8 * 1024 - 1:0] cases_path;
  integer cases;
  integer count;
  integer read;

  strongarm dut (
      .inp(inp),
      .inn(inn),
      .clk(clk),
      .outp(outp),
      .outn(outn),
      .vdd(1'b1),
      .vss(1'b0)
  );

  // time the first rising output of each high phase
  always @(posedge outp or posedge outn)
    if (clk === 1'b1 && !risen) begin
      rise_ns = $realtime - edge_ns;
      risen = 1'b1;
    end

  initial begin
    clk = 1'b0;
    inp = VICM_V;
    inn = VICM_V;
    risen = 1'b0;
    count = 0;

    // open the cases, one Vid in mV a line
    if (!$value$plusargs("cases=%s", cases_path))
      $fatal(1, "no +cases=FILE given");
    cases = $fopen(cases_path, "r");
    if (cases == 0)
      $fatal(1, "can't open %0s", cases_path);

    // one clock cycle a case
    while (!$feof(cases)) begin
      read = $fscanf(cases, "%f\n", vid_mv);
      if (read != 1)
        $fatal(1, "case %0d is no number", count + 1);
      inp = VICM_V + vid_mv * 0.5e-3;
      inn = VICM_V - vid_mv * 0.5e-3;
      #(HALF_PERIOD_NS / 2) clk = 1'b1;
      edge_ns = $realtime;
      risen = 1'b0;

      // The inputs swap sign just after the edge, which a model that samples them late follows.
      #0.001 begin
        inp = VICM_V - vid_mv * 0.5e-3;
        inn = VICM_V + vid_mv * 0.5e-3;
      end

      // read the decision just before the clock falls, and the reset state halfway through the low phase
      #(HALF_PERIOD_NS - 0.002) begin
        end_outp = outp;
        end_outn = outn;
      end
      #0.001 clk = 1'b0;
      #(HALF_PERIOD_NS / 2);
      count = count + 1;
      if (risen)
        $display("case vid_mv=%.17g outp=%b outn=%b td_ns=%.6f reset_outp=%b reset_outn=%b",
                 vid_mv, end_outp, end_outn, rise_ns, outp, outn);
      else
        $display("case vid_mv=%.17g outp=%b outn=%b td_ns=none reset_outp=%b reset_outn=%b",
                 vid_mv, end_outp, end_outn, outp, outn);
    end
    $display("done %0d cases", count);
    $finish(0);
  end

endmodule
