* The detector's bench circuit at 200 MHz: the forwarded clock through the core's receiver to fe, fb from
* a pwl source through the output driver and the replica, the detector buffer, the detector and its logic
* load. The deck sets the parameters skew, lead and path (benches/bbpd.sp says what each moves).
vdd vdd 0 {vdd}
vpd vdd_pd 0 {vdd}

* REFERENCE EDGE
* The forwarded clock at the bump, as in the loop harness, through the core's receiver to fe.
vclk source 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rsource source pad 50
cpad pad 0 200f
xrx pad vdd fe fe_n clk clk_b vdd 0 rx_buffer
* clk and clk_b lie two stages behind fe_n, so they carry only their wire.
cw_clk clk 0 15.2f
cw_clk_b clk_b 0 9.2f

* FEEDBACK EDGE
* fb makes four edges at lead and a fifth at skew, all moved ahead by path, the delay of this side less that
* of the receiver. The offset runs set lead and skew alike and stop after the second edge.
vfb line_n 0 pwl(0 {vdd}
+ {1n+lead-path} {vdd} {1.05n+lead-path} 0 {3.5n+lead-path} 0 {3.55n+lead-path} {vdd}
+ {6n+lead-path} {vdd} {6.05n+lead-path} 0 {8.5n+lead-path} 0 {8.55n+lead-path} {vdd}
+ {11n+lead-path} {vdd} {11.05n+lead-path} 0 {13.5n+lead-path} 0 {13.55n+lead-path} {vdd}
+ {16n+lead-path} {vdd} {16.05n+lead-path} 0 {18.5n+lead-path} 0 {18.55n+lead-path} {vdd}
+ {21n+skew-path} {vdd} {21.05n+skew-path} 0 {23.5n+skew-path} 0 {23.55n+skew-path} {vdd})
xline line_n line vdd 0 nx_inv_2
xdrv line clk_out vdd 0 out_driver
cw_clk_out clk_out 0 5.4f
xrep clk_out fb vdd 0 tree_replica

* The receiver tree is left off clk_out. Behind the replica's three buffer stages it moved the fb edge by
* less than 0.1 ps.

* DETECTOR BUFFER
xpd_buffer fe fb fe_n pd_clk pd_fb settle_ref 0 vdd 0 pd_buffer
cw_pd_clk pd_clk 0 5f
cw_pd_fb pd_fb 0 5f
xsettle_clk settle_ref 0 settle_clk vdd 0 nx_nor2_1   $ sleep low
cw_settle_ref settle_ref 0 4f

* DEVICE UNDER TEST
xdut pd_clk pd_fb late vdd_pd 0 bbpd

* LOGIC INPUT
cw_pd_late late 0 17.8f
xlogic late_buf late vdd 0 sg13g2_buf_1
