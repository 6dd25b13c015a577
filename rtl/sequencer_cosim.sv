// ----------------------------------------------------------------------------
// sequencer_cosim.sv : sequencer with packed ports for d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// ngspice's d_cosim passes one input and one output vector, with the first
// node of each bracketed list on the most significant bit.
module sequencer_cosim (
  input  logic [8:0]  din,
  output logic [15:0] dout
);

  sequencer core (
    .clk         (din[8]),
    .rst_n       (din[7]),
    .test        (din[6]),
    .single_step (din[5]),
    .trim        (din[4:0]),
    .rst         (dout[15]),
    .ph1         (dout[14]),
    .ph1n        (dout[13]),
    .ph2         (dout[12]),
    .exc_en      (dout[11]),
    .trimp       (dout[10:7]),
    .trimn       (dout[6:3]),
    .testp       (dout[2]),
    .testn       (dout[1]),
    .valid       (dout[0])
  );

endmodule
