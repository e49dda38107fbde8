* stability bench: return ratio of each local loop from node injections
* ---------------------------------------------------------------------------
* stability.sp : return ratio of the local loops
* ---------------------------------------------------------------------------
.include benches/fixture.inc

* ---------------------------------------------------------------- probe sources
* Test currents enter the loop nodes by their hierarchical names, so every
* wire inside the cells stays in place. K and X are the pair's collector nets
* CN and CP. The DC values are zero except at K and X, where they stand for a
* DC input current I_IN because the attenuator blocks DC at the RF pins.
IPK     0    xdut.cn              dc 0  ac 0
IPX     0    xdut.cp              dc 0  ac 0
IPA     0    xdut.xcore.xsq.a     dc 0  ac 0
IPRK    0    xdut.xcore.xsq.rk    dc 0  ac 0
IPRA    0    xdut.xcore.xsq.ra    dc 0  ac 0
IPIAV   0    xdut.xcore.iav       dc 0  ac 0
IPA8    0    xdut.xcore.xrt.a8    dc 0  ac 0

* The bandgap loop (G1, VBG) and the reference loop (GR, RREF) in the bias
IPG1    0    xdut.xbias.g1        dc 0  ac 0
IPBG    0    xdut.xbias.vbg       dc 0  ac 0
IPGR    0    xdut.xbias.gr        dc 0  ac 0
IPRF    0    xdut.rref            dc 0  ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A failed operating point must stop the run. ngspice would otherwise fall
* back to a transient from zero and linearise the chain wherever that ends.
set strict_errorhandling

* ---------------------------------------------------------------- walk of the DC input
* I_IN in units of I_B, each step started from the hints of the last
* solution. The trimmed die leaves Q6 off at zero input, and it turns on
* within the first 0.03 I_B, where AV rises by 0.2 V and A8 follows. Newton's
* method does not follow that in one step, so the input leaves zero in steps
* of 0.005 I_B, which grow to at most 0.15 I_B further out. The flagged
* steps are measured.
compose path     values 0 0 (-0.005) (-0.01) (-0.015) (-0.02) (-0.025) (-0.03) (-0.04) (-0.05) (-0.1) (-0.15) (-0.2) (-0.3) (-0.4) (-0.5) (-0.6) (-0.7) (-0.75) (-0.6) (-0.45) (-0.3) (-0.15) (-0.1) (-0.05) (-0.04) (-0.03) (-0.025) (-0.02) (-0.015) (-0.01) (-0.005) 0 0.005 0.01 0.015 0.02 0.025 0.03 0.04 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.53 0.6 0.7 0.75
compose measured values 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 0 0 1
let perdecade = 40
let fstart    = 1e3
let fstop     = 1e11
* The bias loops have their dominant poles near 10 Hz and 1 kHz.
let fbias     = 0.1
let fbiasstop = 1e10
let ib        = 0
let p         = 0

* ---------------------------------------------------------------- start at zero input
.include benches/start.inc

* the walk's first op must start from the hints that the sweep left
reset

let k = 0
while k < length(path)

  let iin   = path[k]*ib
  let isink = -iin
  alter @ipk[dc] = $&iin
  alter @ipx[dc] = $&isink

  * ---------------------------------------------------------- operating point
  op
  if k = 0
    let ipos = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
    let ineg = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
    set carry_pos = "$&ipos"
    set carry_neg = "$&ineg"
  end
  if measured[k] = 1
    let q1  = @q.xdut.xcore.xsq.xq1_0.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_1.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_2.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_3.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_4.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_5.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_6.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_7.qnpn13g2[ic]
    let qr1 = @q.xdut.xcore.xsq.xqr1_0.qnpn13g2[ic]+@q.xdut.xcore.xsq.xqr1_1.qnpn13g2[ic]
    let qc8 = @q.xdut.xcore.xrt.xqc8_0.qnpn13g2[ic]+@q.xdut.xcore.xrt.xqc8_1.qnpn13g2[ic]
    let ir  = @n.xdut.xbias.xmr.nsg13_hv_nmos[ids]
    let ibg = @n.xdut.xbias.xma.nsg13_hv_pmos[ids]
    echo "$&iin $&q1 $&qr1 $&qc8 $&ir $&ibg" > point$&p
  end

  * ---------------------------------------------------------- hints for the next step
  .include benches/hints_op.inc
  .include benches/hints_drawn_op.inc
  destroy all
  if k = 0
    let ib = ($carry_pos + $carry_neg)/2
    echo "$&ib" > bias
  end

  * ---------------------------------------------------------- one node driven per run
  * Each run finds the same operating point as the op above, from the same
  * hints, because the new ones only take effect at the reset.
  if measured[k] = 1
    foreach probe ipk ipa iprk ipra ipiav ipa8
      alter $probe acmag = 1
      ac dec $&perdecade $&fstart $&fstop
      let k_re   = real(v(xdut.cn))
      let k_im   = imag(v(xdut.cn))
      let a_re   = real(v(xdut.xcore.xsq.a))
      let a_im   = imag(v(xdut.xcore.xsq.a))
      let rk_re  = real(v(xdut.xcore.xsq.rk))
      let rk_im  = imag(v(xdut.xcore.xsq.rk))
      let ra_re  = real(v(xdut.xcore.xsq.ra))
      let ra_im  = imag(v(xdut.xcore.xsq.ra))
      let iav_re = real(v(xdut.xcore.iav))
      let iav_im = imag(v(xdut.xcore.iav))
      let a8_re  = real(v(xdut.xcore.xrt.a8))
      let a8_im  = imag(v(xdut.xcore.xrt.a8))
      wrdata $probe$&p k_re k_im a_re a_im rk_re rk_im ra_re ra_im iav_re iav_im a8_re a8_im
      destroy all
      alter $probe acmag = 0
    end
    foreach probe ipg1 ipbg ipgr iprf
      alter $probe acmag = 1
      ac dec $&perdecade $&fbias $&fbiasstop
      let g1_re   = real(v(xdut.xbias.g1))
      let g1_im   = imag(v(xdut.xbias.g1))
      let vbg_re  = real(v(xdut.xbias.vbg))
      let vbg_im  = imag(v(xdut.xbias.vbg))
      let gr_re   = real(v(xdut.xbias.gr))
      let gr_im   = imag(v(xdut.xbias.gr))
      let rref_re = real(v(xdut.rref))
      let rref_im = imag(v(xdut.rref))
      wrdata $probe$&p g1_re g1_im vbg_re vbg_im gr_re gr_im rref_re rref_im
      destroy all
      alter $probe acmag = 0
    end
    let p = p + 1
  end

  reset
  let k = k + 1
end
.endc
.end
