* frontend bench: peak I_IN over I_B at the committed full-scale drive
* ---------------------------------------------------------------------------
* frontend.sp : drawn front end into the drawn core at full scale
* ---------------------------------------------------------------------------
* The pair's collectors work into the extracted squarer, averager and rooter
* (make layout), the core that they feed in the detector. C_AV starts at its
* zero-input rest, as in the full-scale calibration, and the drive runs for
* 20 carrier cycles.
.include benches/fixture.inc
.include build/extracted/own/ishrms_squarer.spice
.include build/extracted/own/ishrms_averager.spice
.include build/extracted/own/ishrms_rooter.spice
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
.include benches/start.inc
let vtarget = vfree
.include benches/preset.inc

* ---------------------------------------------------------------- 20 cycles at full scale
alterparam amp=$&vfs
reset
save @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
tran 0.25n 200n 0 0.25n
let icp = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
let icn = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
let iin = (icp-icn)/2
let ib  = (icp+icn)/2
wrdata frontend iin ib
.endc
.end
