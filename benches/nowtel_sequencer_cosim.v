// One input and one output vector around the sequencer, as ngspice's d_cosim wants them.
`timescale 1ns / 1ps
module nowtel_sequencer_cosim (
    input  logic [11:0] din,   // clk pd rst sample cal cal_pos[3:0] vfix_pos force_h force_l
    output logic [21:0] dout   // enables1 enables2 cal vfp fh fl busy valid
);

  nowtel_sequencer sequencer (
      .clk(din[0]),
      .pd(din[1]),
      .rst(din[2]),
      .sample(din[3]),
      .cal(din[4]),
      .cal_pos(din[8:5]),
      .vfix_pos(din[9]),
      .force_h(din[10]),
      .force_l(din[11]),
      .enables1(dout[7:0]),
      .enables2(dout[15:8]),
      .cal_out(dout[16]),
      .vfp(dout[17]),
      .fh(dout[18]),
      .fl(dout[19]),
      .busy(dout[20]),
      .valid(dout[21])
  );

endmodule
