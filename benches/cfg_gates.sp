* cfg_gates: giasdc_cfg's routed gate netlist (build/flow/giasdc_cfg.spice, the flow's
* final netlist on the kit's standard cells, from make flow-spice) on transistors.
* The host sequence of the load rule at 50 MHz with clk stopped between transfers:
* rst_n low, released at 200 ns; two clk edges with data ignored (sdi held at 1 to show
* it), at 300 and 320 ns; the frame 1, 0 (bw10 first) on edges at 340 and 360 ns; le
* high from 500 to 600 ns with clk stopped. Then the frame 0, 1 on edges at 1000 and
* 1020 ns and le from 1200 to 1300 ns. Each input from a PWL source with 100 ps edges,
* 0 to {vdd}, through 1 kohm (the host's driver); each output loads 10 fF (the banks'
* inverters). Prints the output levels in V:
*   rst_bw10_v, rst_cal_v, rst_sdo_v   in reset (150 ns)
*   ign_sdo_v                          after the two ignored edges (330 ns): stays 0
*   sdo_v                              after the frame's two edges (380 ns): its first bit, 1
*   pre_bw10_v                         before le (450 ns): still 0
*   bw10_v, cal_v                      frame 1, 0 loaded by le alone (700 ns): 1 and 0
*   bw10_01_v, cal_01_v                frame 0, 1 loaded (1500 ns): 0 and 1
* and a 0/1 figure cfg_ok: 1 when every level is within 10 % of its rail.
.param tr=100p
vdd vdd 0 {vdd}
vss vss 0 0
* rst_n: low until 200 ns
vrst rst_src 0 pwl(0 0 200n 0 {200n+tr} {vdd})
* clk: rising edges at 300, 320, 340, 360, 1000, 1020 ns, 10 ns high, low in between
vclk clk_src 0 pwl(0 0
+ 300n 0 {300n+tr} {vdd} 310n {vdd} {310n+tr} 0
+ 320n 0 {320n+tr} {vdd} 330n {vdd} {330n+tr} 0
+ 340n 0 {340n+tr} {vdd} 350n {vdd} {350n+tr} 0
+ 360n 0 {360n+tr} {vdd} 370n {vdd} {370n+tr} 0
+ 1000n 0 {1000n+tr} {vdd} 1010n {vdd} {1010n+tr} 0
+ 1020n 0 {1020n+tr} {vdd} 1030n {vdd} {1030n+tr} 0)
* sdi, set 5 ns before each edge: 1 for the ignored edges and the frame's bw10 (edges at
* 300 to 340 ns), 0 for its cal (360 ns); then 0 (bw10) at 1000 ns and 1 (cal) at 1020 ns
vsdi sdi_src 0 pwl(0 0 295n 0 {295n+tr} {vdd} 355n {vdd} {355n+tr} 0
+ 1015n 0 {1015n+tr} {vdd} 1100n {vdd} {1100n+tr} 0)
* le: 500 to 600 ns and 1200 to 1300 ns, clk stopped
vle le_src 0 pwl(0 0 500n 0 {500n+tr} {vdd} 600n {vdd} {600n+tr} 0
+ 1200n 0 {1200n+tr} {vdd} 1300n {vdd} {1300n+tr} 0)
rrst rst_src rst_n 1k
rclk clk_src clk 1k
rsdi sdi_src sdi 1k
rle le_src le 1k
xdut clk rst_n sdi sdo le bw10 cal vdd vss giasdc_cfg
cbw10 bw10 0 10f
ccal cal 0 10f
csdo sdo 0 10f
.csparam vdd_v={vdd}
.control
set num_threads=1
save v(bw10) v(cal) v(sdo)
tran 1n 2u
* a failed meas leaves its name unset, and reading it below is an ngspice error
meas tran rst_bw10_v find v(bw10) at=150n
meas tran rst_cal_v find v(cal) at=150n
meas tran rst_sdo_v find v(sdo) at=150n
meas tran ign_sdo_v find v(sdo) at=335n
meas tran sdo_v find v(sdo) at=380n
meas tran pre_bw10_v find v(bw10) at=450n
meas tran bw10_v find v(bw10) at=700n
meas tran cal_v find v(cal) at=700n
meas tran bw10_01_v find v(bw10) at=1500n
meas tran cal_01_v find v(cal) at=1500n
let want = 0*unitvec(10)
let got = 0*unitvec(10)
let got[0] = rst_bw10_v
let got[1] = rst_cal_v
let got[2] = rst_sdo_v
let got[3] = ign_sdo_v
let got[4] = sdo_v
let want[4] = 1
let got[5] = pre_bw10_v
let got[6] = bw10_v
let want[6] = 1
let got[7] = cal_v
let got[8] = bw10_01_v
let got[9] = cal_01_v
let want[9] = 1
let ok = 1
let k = 0
while k < 10
  if abs(got[k] - want[k]*vdd_v) >= 0.1*vdd_v
    let ok = 0
  end
  let k = k + 1
end
echo "rst_bw10_v = $&rst_bw10_v"
echo "rst_cal_v = $&rst_cal_v"
echo "rst_sdo_v = $&rst_sdo_v"
echo "ign_sdo_v = $&ign_sdo_v"
echo "sdo_v = $&sdo_v"
echo "pre_bw10_v = $&pre_bw10_v"
echo "bw10_v = $&bw10_v"
echo "cal_v = $&cal_v"
echo "bw10_01_v = $&bw10_01_v"
echo "cal_01_v = $&cal_01_v"
echo "cfg_ok = $&ok"
rusage time
.endc
.end
