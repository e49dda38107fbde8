* ---------------------------------------------------------------------------
* record_save.inc : vectors that a recorded reading needs
* ---------------------------------------------------------------------------
save v(xdut.xcore.av) i(vmo) @q.xdut.xcore.xav.xq6_0.qnpn13g2[ic] @q.xdut.xpair.xqp_0.qnpn13g2[ic] @q.xdut.xpair.xqp_1.qnpn13g2[ic] @q.xdut.xpair.xqp_2.qnpn13g2[ic] @q.xdut.xpair.xqp_3.qnpn13g2[ic] @q.xdut.xpair.xqn_0.qnpn13g2[ic] @q.xdut.xpair.xqn_1.qnpn13g2[ic] @q.xdut.xpair.xqn_2.qnpn13g2[ic] @q.xdut.xpair.xqn_3.qnpn13g2[ic]
