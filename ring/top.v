// ring/top.v -- the top of the umbrellapad demonstration ring, built of the
// library's placeable I/O cells (each a slice with its pad clamps under a bond
// pad, one PAD pin on met5).  The core's nine outputs (q[7:0], tc) leave
// through one output I/O of every kind and drive, a tenth, the tri-state I/O,
// sends q[1] out on pad[9] when q[0] enables it.  Inputs: the clock through the
// Schmitt I/O, the active-low reset through the pull-up I/O (an open rst_pad
// reads 1), the count enable through the plain input I/O, the synchronous clear
// through the pull-down I/O (an open clr_pad reads 0).  The supply pads (VDD
// and VSS, each with the RC rail clamp) are instances too: they have only
// supply pins, and synthesis keeps them because their modules in the library
// Verilog are marked keep (no attribute needed here).
module ring_top (
    input  wire       clk_pad,
    input  wire       rst_pad,
    input  wire       en_pad,
    input  wire       clr_pad,
    output wire [9:0] pad
);
    wire [7:0] q;
    wire       tc;
    wire       clk, rst_n, en, clr;
    umb_io_vdd        u_vdd ();
    umb_io_vss        u_vss ();
    umb_io_rx_st      u_clk (.PAD(clk_pad), .Y(clk));
    umb_io_rx_pu      u_rst (.PAD(rst_pad), .Y(rst_n));
    umb_io_rx         u_en  (.PAD(en_pad),  .Y(en));
    umb_io_rx_pd      u_clr (.PAD(clr_pad), .Y(clr));
    core u_core (.clk(clk), .rst_n(rst_n), .en(en), .clr(clr), .q(q), .tc(tc));
    umb_io_drv_sym_x1 u_p0 (.A(q[0]), .PAD(pad[0]));
    umb_io_drv_sym_x2 u_p1 (.A(q[1]), .PAD(pad[1]));
    umb_io_drv_sym_x4 u_p2 (.A(q[2]), .PAD(pad[2]));
    umb_io_drv_sf_x1  u_p3 (.A(q[3]), .PAD(pad[3]));
    umb_io_drv_sf_x2  u_p4 (.A(q[4]), .PAD(pad[4]));
    umb_io_drv_sf_x4  u_p5 (.A(q[5]), .PAD(pad[5]));
    umb_io_drv_sr_x1  u_p6 (.A(q[6]), .PAD(pad[6]));
    umb_io_drv_sr_x2  u_p7 (.A(q[7]), .PAD(pad[7]));
    umb_io_drv_sr_x4  u_p8 (.A(tc),   .PAD(pad[8]));
    umb_io_drv_tsf_x1 u_p9 (.A(q[1]), .OE(q[0]), .PAD(pad[9]));
endmodule
