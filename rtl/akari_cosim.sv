// Cosimulation top that puts calib_fsm behind one input and one output vector.
module akari_cosim #(
  parameter int HOLD = 1800
) (
  input  logic [10:0] din,
  output logic [9:0]  dout
);

  logic clr;
  logic amp_rst;
  logic held;

  calib_fsm #(.HOLD(HOLD)) fsm (
    .clk        (din[0]),
    .rst_n      (din[1]),
    .flag       (din[2]),
    .pd         (din[3]),
    .cal_start  (din[4]),
    .force_en   (din[5]),
    .force_code (din[9:6]),
    .tp_req     (din[10]),
    .code       (dout[3:0]),
    .inj        (dout[4]),
    .clr        (clr),
    .cmp_en     (dout[9]),
    .amp_rst    (amp_rst),
    .done       (dout[7]),
    .cal_fail   (dout[8])
  );

  // d_cosim holds every output at 0 until the first time step, so the two
  // bits whose reset value is 1 leave inverted and the deck inverts them back.
  // The operating point then already sees the reset state. Before the first
  // clock edge the model has not applied its reset yet, so the reset values
  // are also forced here while rst_n is low or pd is high.
  assign held    = !din[1] || din[3];
  assign dout[5] = held ? 1'b0 : ~clr;
  assign dout[6] = held ? 1'b0 : ~amp_rst;

endmodule
