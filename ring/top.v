// ring/top.v -- the top of the umbrellapad demonstration ring.
// The core's nine outputs (q[7:0], tc) leave through umbrellapad output
// drivers, one of every kind and drive, to the pad pins pad[8:0]; a tenth,
// the tri-state driver, sends q[1] out on pad[9] when q[0] enables it.  The
// clock enters from clk_pad through the Schmitt receiver (umb_rx_st), the
// active-low reset from rst_pad through the pull-up receiver (umb_rx_pu: an
// unconnected rst_pad reads 1, out of reset).
// Supply slices (umb_vdd, umb_vss), spacers and corners are physical only:
// umbrellapad/ring.py / ring/ring.tcl add them with place_pad, place_io_fill
// and place_corners.
module ring_top (
    input  wire       clk_pad,
    input  wire       rst_pad,
    output wire [9:0] pad
);
    wire [7:0] q;
    wire       tc;
    wire       clk, rst_n;
    umb_rx_st      u_rxc  (.PAD(clk_pad), .Y(clk));
    umb_rx_pu      u_rxr  (.PAD(rst_pad), .Y(rst_n));
    umb_drv_tsf_x1 u_pad9 (.A(q[1]), .OE(q[0]), .PAD(pad[9]));
    core u_core (.clk(clk), .rst_n(rst_n), .q(q), .tc(tc));
    umb_drv_sym_x1 u_pad0 (.A(q[0]), .PAD(pad[0]));
    umb_drv_sym_x2 u_pad1 (.A(q[1]), .PAD(pad[1]));
    umb_drv_sym_x4 u_pad2 (.A(q[2]), .PAD(pad[2]));
    umb_drv_sf_x1  u_pad3 (.A(q[3]), .PAD(pad[3]));
    umb_drv_sf_x2  u_pad4 (.A(q[4]), .PAD(pad[4]));
    umb_drv_sf_x4  u_pad5 (.A(q[5]), .PAD(pad[5]));
    umb_drv_sr_x1  u_pad6 (.A(q[6]), .PAD(pad[6]));
    umb_drv_sr_x2  u_pad7 (.A(q[7]), .PAD(pad[7]));
    umb_drv_sr_x4  u_pad8 (.A(tc),   .PAD(pad[8]));
endmodule
