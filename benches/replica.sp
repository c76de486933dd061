* replica: M1 and the follower sink against their bias replicas (schematic only, device probes)
.include spice/chotune.spice
.include benches/harness.spice
.param b1=0 b0=0
rsource rf_in 0 50
rload rf_out 0 50
xdut rf_in rf_out band0 band1 ibias vdd vss vdd_out vss_out chotune
.control
set num_threads=1
op
let i1 = @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[ids]
let ir = @n.xdut.xcore.xbias.xmr1.nsg13_lv_nmos[ids] + @n.xdut.xcore.xbias.xmr2.nsg13_lv_nmos[ids] + @n.xdut.xcore.xbias.xmr3.nsg13_lv_nmos[ids]
let isnk = @n.xdut.xcore.xbuffer.xmsnk.nsg13_lv_nmos[ids]
let is = @n.xdut.xcore.xbias.xms.nsg13_lv_nmos[ids]
* copy ratios: 64 M1 fingers to 6 replica fingers, 70 sink fingers to 2
let m1err = 100 * (i1 / (ir * 64 / 6) - 1)
let snkerr = 100 * (isnk / (is * 35) - 1)
let vds1 = @n.xdut.xcore.xinput.xm1.nsg13_lv_nmos[vds]
let vdsr = @n.xdut.xcore.xbias.xmr1.nsg13_lv_nmos[vds]
let vdsc = @n.xdut.xcore.xbias.xmc.nsg13_lv_nmos[vds]
let vdssatc = @n.xdut.xcore.xbias.xmc.nsg13_lv_nmos[vdss]
let vdssnk = @n.xdut.xcore.xbuffer.xmsnk.nsg13_lv_nmos[vds]
let vdss = @n.xdut.xcore.xbias.xms.nsg13_lv_nmos[vds]
let vdsf = @n.xdut.xcore.xbias.xmsfr.nsg13_lv_nmos[vds]
let vdssatf = @n.xdut.xcore.xbias.xmsfr.nsg13_lv_nmos[vdss]
let vdp1 = @n.xdut.xcore.xbias.xmp1.nsg13_lv_pmos[vds]
let vdp2 = @n.xdut.xcore.xbias.xmp2.nsg13_lv_pmos[vds]
let m1_ma = i1 * 1000
echo "m1_ma = $&m1_ma"
echo "m1_err_pct = $&m1err"
let irerr = 100 * (ir / 475e-6 - 1)
echo "mr_err_pct = $&irerr"
let iserr = 100 * (is / 100e-6 - 1)
echo "ms_err_pct = $&iserr"
echo "sink_err_pct = $&snkerr"
echo "vds_m1 = $&vds1"
echo "vds_mr = $&vdsr"
echo "vds_mc = $&vdsc"
echo "vdsat_mc = $&vdssatc"
echo "vds_msnk = $&vdssnk"
echo "vds_ms = $&vdss"
echo "vds_msfr = $&vdsf"
echo "vdsat_msfr = $&vdssatf"
echo "vds_mp1 = $&vdp1"
echo "vds_mp2 = $&vdp2"
.endc
.end
