threshold shift of the bitcell's devices under 1.0 V of reverse body bias
.include header.spice
.include sizes.spice
.param vsb=0

* constant-current threshold at 100 nA x W/L and |VDS| = 50 mV
vg gn 0 0
eg gp 0 gn 0 -1
vbn bn 0 {-vsb}
vbp bp 0 {vsb}

vpd dpd 0 0.05
xpd dpd gn 0 bn sky130_fd_pr__nfet_01v8 w={pd_w} l={pd_l}
bpd npd 0 v={-i(vpd) * pd_l / pd_w * 1e7}

vax dax 0 0.05
xax dax gn 0 bn sky130_fd_pr__nfet_01v8 w={ax_w} l={ax_l}
bax nax 0 v={-i(vax) * ax_l / ax_w * 1e7}

vpu dpu 0 -0.05
xpu dpu gp 0 bp sky130_fd_pr__pfet_01v8 w={pu_w} l={pu_l}
bpu npu 0 v={i(vpu) * pu_l / pu_w * 1e7}

.control
dc vg 0 1.8 1m
meas dc vth_pd_0 find v(gn) when v(npd)=1 cross=1
meas dc vth_ax_0 find v(gn) when v(nax)=1 cross=1
meas dc vth_pu_0 find v(gn) when v(npu)=1 cross=1

alterparam vsb=1.0
reset
dc vg 0 1.8 1m
meas dc vth_pd_1 find v(gn) when v(npd)=1 cross=1
meas dc vth_ax_1 find v(gn) when v(nax)=1 cross=1
meas dc vth_pu_1 find v(gn) when v(npu)=1 cross=1
.endc

.end
