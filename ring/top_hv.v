// ring/top_hv.v -- the top of the umbrellapad mixed ring: the 1.8 V core of the
// demonstration ring (ring/core.v on sky130_fd_sc_hd, powered from VCCD / VSSD)
// with 3.3 V I/O, each a 3.3 V slice under the library's bond pad (umb_io_hv_*:
// level shifters in the output drivers, the level-shifting receiver at the
// inputs).  The core's nine outputs (q[7:0], tc) leave through one 3.3 V
// output pad of every kind and drive (symmetric, slow-fall, slow-rise; x1, x2,
// x4); a tenth, the 3.3 V tri-state pad, sends q[1] out on pad[9] while the
// core's q[0] enables it (OE from the core, as in ring/top.v).  Clock, reset,
// count enable and clear come in through the four 3.3 V receivers (Schmitt for
// the clock, pull-up for the active-low reset, plain for enable, pull-down for
// clear).  Every signal pad carries its pad clamp.  Four supply pads bring
// VDDIO (with the RC rail clamp), VSSIO (the I/O supply and the substrate) and
// VCCD, VSSD (the core supply) to bond pads; they have only supply pins, and
// synthesis keeps them because their modules in the library Verilog are marked
// keep (no attribute needed here).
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
    umb_io_hv_vddio u_vddio ();
    umb_io_hv_vssio u_vssio ();
    umb_io_hv_vccd  u_vccd ();
    umb_io_hv_vssd  u_vssd ();
    umb_io_hv_rx_st u_clk (.PAD(clk_pad), .Y(clk));
    umb_io_hv_rx_pu u_rst (.PAD(rst_pad), .Y(rst_n));
    umb_io_hv_rx    u_en  (.PAD(en_pad),  .Y(en));
    umb_io_hv_rx_pd u_clr (.PAD(clr_pad), .Y(clr));
    core u_core (.clk(clk), .rst_n(rst_n), .en(en), .clr(clr), .q(q), .tc(tc));
    umb_io_hv_drv_sym_x1 u_p0 (.A(q[0]), .PAD(pad[0]));
    umb_io_hv_drv_sym_x2 u_p1 (.A(q[1]), .PAD(pad[1]));
    umb_io_hv_drv_sym_x4 u_p2 (.A(q[2]), .PAD(pad[2]));
    umb_io_hv_drv_sf_x1  u_p3 (.A(q[3]), .PAD(pad[3]));
    umb_io_hv_drv_sf_x2  u_p4 (.A(q[4]), .PAD(pad[4]));
    umb_io_hv_drv_sf_x4  u_p5 (.A(q[5]), .PAD(pad[5]));
    umb_io_hv_drv_sr_x1  u_p6 (.A(q[6]), .PAD(pad[6]));
    umb_io_hv_drv_sr_x2  u_p7 (.A(q[7]), .PAD(pad[7]));
    umb_io_hv_drv_sr_x4  u_p8 (.A(tc),   .PAD(pad[8]));
    umb_io_hv_drv_tsf_x1 u_p9 (.A(q[1]), .OE(q[0]), .PAD(pad[9]));
endmodule
