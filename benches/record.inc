* ---------------------------------------------------------------------------
* record.inc : write case k of a reading
* ---------------------------------------------------------------------------
let icp  = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
let icn  = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
let iin  = (icp-icn)/2
let ib   = (icp+icn)/2
let iout = i(vmo)
let vav  = v(xdut.xcore.av)
wrdata case$&k iout iin ib vav
