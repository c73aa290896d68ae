// Sequencer behind d_cosim vectors

// The d_cosim shim reorders ports, so the logic sees one input vector and
// one output vector, in the bit order of the core's bridges.
module pigmet_cosim (
  input  logic [7:0]  din,
  output logic [11:0] dout
);

  pigmet_sequencer sequencer (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .test      (din[2]),
    .force_r   (din[3]),
    .d1        (din[4]),
    .d2        (din[5]),
    .f1        (din[6]),
    .f2        (din[7]),
    .sample    (dout[0]),
    .xfer      (dout[1]),
    .sel_p     (dout[2]),
    .sel_z     (dout[3]),
    .sel_n     (dout[4]),
    .raw_d1    (dout[5]),
    .raw_d2    (dout[6]),
    .raw_f1    (dout[7]),
    .raw_f2    (dout[8]),
    .raw_r     (dout[9]),
    .raw_first (dout[10]),
    .raw_valid (dout[11])
  );

endmodule
