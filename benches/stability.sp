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

* ---------------------------------------------------------------- operating point hints
* Typical voltages at 3.0 V to start from, with the nodes that hang from VDD
* moved with it. The walk below replaces them with each solution it finds.
.param   hint_vb=1.381                     hint_nb1=0.691                    hint_vcasn=1.583
.param   hint_nc1=0.710                    hint_vcol=1.544                   hint_vgcol={min(2.757,vdd-0.110)}
.param   hint_ng1=0.726                    hint_ng2=1.518                    hint_vbp={vdd-1.060}
.param   hint_vbpc={vdd-1.495}             hint_vbn=0.927
.param   hint_cp=1.467                     hint_cn=1.490                     hint_tail=0.510
.param   hint_ep=0.626                     hint_en=0.626
.param   hint_a=0.734                      hint_c1=0.629                     hint_y=0.735
.param   hint_av=0.462                     hint_ps={vdd-0.295}               hint_ra=0.734
.param   hint_rc1=0.629                    hint_rd={vdd-1.078}               hint_ren=0.626
.param   hint_rep=0.626                    hint_rin=1.376                    hint_rip=1.376
.param   hint_rk=1.489                     hint_ro=0.514                     hint_rs={vdd-0.293}
.param   hint_rtl=0.510                    hint_rx=1.467                     hint_ry=0.735
.param   hint_tg=0.716                     hint_ts={vdd-0.306}               hint_tr={vdd-0.306}
.param   hint_q7c=0.885                    hint_td={vdd-0.497}
.param   hint_iav=1.226                    hint_a8=0.513                     hint_c10=1.381
.param   hint_c8=0.814                     hint_ng10=1.241                   hint_od={vdd-0.684}
.param   hint_os1={vdd-0.562}              hint_os2={vdd-0.566}              hint_p9={vdd-0.306}
.param   hint_vg10=2.340                   hint_x9=1.190                     hint_y10=0.595

.nodeset v(xdut.vb)={hint_vb}                        v(xdut.xbias.nb1)={hint_nb1}                v(xdut.vcasn)={hint_vcasn}
.nodeset v(xdut.xbias.nc1)={hint_nc1}                v(xdut.vcol)={hint_vcol}                    v(xdut.xbias.vgcol)={hint_vgcol}
.nodeset v(xdut.xbias.ng1)={hint_ng1}                v(xdut.xbias.ng2)={hint_ng2}                v(xdut.vbp)={hint_vbp}
.nodeset v(xdut.vbpc)={hint_vbpc}                    v(xdut.vbn)={hint_vbn}
.nodeset v(xdut.cp)={hint_cp}                        v(xdut.cn)={hint_cn}                        v(xdut.xpair.tail)={hint_tail}
.nodeset v(xdut.xpair.ep)={hint_ep}                  v(xdut.xpair.en)={hint_en}
.nodeset v(xdut.xcore.xsq.a)={hint_a}                v(xdut.xcore.xsq.c1)={hint_c1}              v(xdut.xcore.xsq.y)={hint_y}
.nodeset v(xdut.xcore.av)={hint_av}                  v(xdut.xcore.xsq.ps)={hint_ps}              v(xdut.xcore.xsq.ra)={hint_ra}
.nodeset v(xdut.xcore.xsq.rc1)={hint_rc1}            v(xdut.xcore.xsq.rd)={hint_rd}              v(xdut.xcore.xsq.ren)={hint_ren}
.nodeset v(xdut.xcore.xsq.rep)={hint_rep}            v(xdut.xcore.xsq.rin)={hint_rin}            v(xdut.xcore.xsq.rip)={hint_rip}
.nodeset v(xdut.xcore.xsq.rk)={hint_rk}              v(xdut.xcore.xsq.ro)={hint_ro}              v(xdut.xcore.xsq.rs)={hint_rs}
.nodeset v(xdut.xcore.xsq.rtl)={hint_rtl}            v(xdut.xcore.xsq.rx)={hint_rx}              v(xdut.xcore.xsq.ry)={hint_ry}
.nodeset v(xdut.xcore.xsq.tg)={hint_tg}              v(xdut.xcore.xsq.ts)={hint_ts}              v(xdut.xcore.xsq.tr)={hint_tr}
.nodeset v(xdut.xcore.xav.q7c)={hint_q7c}            v(xdut.xcore.xav.td)={hint_td}
.nodeset v(xdut.xcore.iav)={hint_iav}                v(xdut.xcore.xrt.a8)={hint_a8}              v(xdut.xcore.xrt.c10)={hint_c10}
.nodeset v(xdut.xcore.xrt.c8)={hint_c8}              v(xdut.xcore.xrt.ng10)={hint_ng10}          v(xdut.xcore.xrt.od)={hint_od}
.nodeset v(xdut.xcore.xrt.os1)={hint_os1}            v(xdut.xcore.xrt.os2)={hint_os2}            v(xdut.xcore.xrt.p9)={hint_p9}
.nodeset v(xdut.xcore.xrt.vg10)={hint_vg10}          v(xdut.xcore.xrt.x9)={hint_x9}              v(xdut.xcore.xrt.y10)={hint_y10}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* A failed operating point must stop the run. ngspice would otherwise fall
* back to a transient from zero and linearise the chain wherever that ends.
set strict_errorhandling

* ---------------------------------------------------------------- walk of the DC input
* I_IN in units of I_B, each step started from the last solution. At zero
* input the rooter is nearly off and A8 moves by 75 to 100 mV over the
* first tenth of I_B, which Newton's method does not follow in one step.
* The input therefore leaves zero in steps of 0.025 I_B, which grow to at
* most 0.15 I_B further out. The flagged steps are measured. The walk starts
* twice at zero input so that no measured point needs source stepping.
compose path     values 0 0 (-0.025) (-0.05) (-0.1) (-0.15) (-0.2) (-0.3) (-0.4) (-0.5) (-0.6) (-0.7) (-0.75) (-0.6) (-0.45) (-0.3) (-0.15) (-0.05) 0 0.025 0.05 0.1 0.15 0.2 0.3 0.4 0.5 0.53 0.6 0.7 0.75
compose measured values 0 1 0        0       0      0       0      0      0      1      0      0      1       0      0       0      0       0       0 0     0    0   0    0   0   0   0   1    0   0   1
let perdecade = 40
let fstart    = 1e3
let fstop     = 1e11
let ib        = 0
let p         = 0

* ---------------------------------------------------------------- hint nodes, loop nodes among them
save v(xdut.vb) v(xdut.xbias.nb1) v(xdut.vcasn) v(xdut.xbias.nc1) v(xdut.vcol) v(xdut.xbias.vgcol)
save v(xdut.xbias.ng1) v(xdut.xbias.ng2) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbn) v(xdut.cp)
save v(xdut.cn) v(xdut.xpair.tail) v(xdut.xpair.ep) v(xdut.xpair.en) v(xdut.xcore.xsq.a) v(xdut.xcore.xsq.c1)
save v(xdut.xcore.xsq.y) v(xdut.xcore.av) v(xdut.xcore.xsq.ps) v(xdut.xcore.xsq.ra) v(xdut.xcore.xsq.rc1) v(xdut.xcore.xsq.rd)
save v(xdut.xcore.xsq.ren) v(xdut.xcore.xsq.rep) v(xdut.xcore.xsq.rin) v(xdut.xcore.xsq.rip) v(xdut.xcore.xsq.rk) v(xdut.xcore.xsq.ro)
save v(xdut.xcore.xsq.rs) v(xdut.xcore.xsq.rtl) v(xdut.xcore.xsq.rx) v(xdut.xcore.xsq.ry) v(xdut.xcore.xsq.tg) v(xdut.xcore.xsq.ts)
save v(xdut.xcore.xsq.tr) v(xdut.xcore.xav.q7c) v(xdut.xcore.xav.td) v(xdut.xcore.iav) v(xdut.xcore.xrt.a8) v(xdut.xcore.xrt.c10)
save v(xdut.xcore.xrt.c8) v(xdut.xcore.xrt.ng10) v(xdut.xcore.xrt.od) v(xdut.xcore.xrt.os1) v(xdut.xcore.xrt.os2) v(xdut.xcore.xrt.p9)
save v(xdut.xcore.xrt.vg10) v(xdut.xcore.xrt.x9) v(xdut.xcore.xrt.y10)

let k = 0
while k < length(path)

  * ---------------------------------------------------------- settings lost at reset
  * Only the first point may use source stepping, which throws the hints
  * away. Gmin stepping keeps to the hinted branch, and the fast corner
  * needs it at zero input, where Newton's method alone fails even from the
  * exact solution.
  option reltol=1e-3 itl1=2000
  if k = 0
    optran 1 1 1 0 10u 0
  else
    optran 1 1 0 0 10u 0
  end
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
    echo "$&iin $&q1 $&qr1 $&qc8" > point$&p
  end

  * ---------------------------------------------------------- hints for the next step
  alterparam hint_vb=$&v(xdut.vb)
  alterparam hint_nb1=$&v(xdut.xbias.nb1)
  alterparam hint_vcasn=$&v(xdut.vcasn)
  alterparam hint_nc1=$&v(xdut.xbias.nc1)
  alterparam hint_vcol=$&v(xdut.vcol)
  alterparam hint_vgcol=$&v(xdut.xbias.vgcol)
  alterparam hint_ng1=$&v(xdut.xbias.ng1)
  alterparam hint_ng2=$&v(xdut.xbias.ng2)
  alterparam hint_vbp=$&v(xdut.vbp)
  alterparam hint_vbpc=$&v(xdut.vbpc)
  alterparam hint_vbn=$&v(xdut.vbn)
  alterparam hint_cp=$&v(xdut.cp)
  alterparam hint_cn=$&v(xdut.cn)
  alterparam hint_tail=$&v(xdut.xpair.tail)
  alterparam hint_ep=$&v(xdut.xpair.ep)
  alterparam hint_en=$&v(xdut.xpair.en)
  alterparam hint_a=$&v(xdut.xcore.xsq.a)
  alterparam hint_c1=$&v(xdut.xcore.xsq.c1)
  alterparam hint_y=$&v(xdut.xcore.xsq.y)
  alterparam hint_av=$&v(xdut.xcore.av)
  alterparam hint_ps=$&v(xdut.xcore.xsq.ps)
  alterparam hint_ra=$&v(xdut.xcore.xsq.ra)
  alterparam hint_rc1=$&v(xdut.xcore.xsq.rc1)
  alterparam hint_rd=$&v(xdut.xcore.xsq.rd)
  alterparam hint_ren=$&v(xdut.xcore.xsq.ren)
  alterparam hint_rep=$&v(xdut.xcore.xsq.rep)
  alterparam hint_rin=$&v(xdut.xcore.xsq.rin)
  alterparam hint_rip=$&v(xdut.xcore.xsq.rip)
  alterparam hint_rk=$&v(xdut.xcore.xsq.rk)
  alterparam hint_ro=$&v(xdut.xcore.xsq.ro)
  alterparam hint_rs=$&v(xdut.xcore.xsq.rs)
  alterparam hint_rtl=$&v(xdut.xcore.xsq.rtl)
  alterparam hint_rx=$&v(xdut.xcore.xsq.rx)
  alterparam hint_ry=$&v(xdut.xcore.xsq.ry)
  alterparam hint_tg=$&v(xdut.xcore.xsq.tg)
  alterparam hint_ts=$&v(xdut.xcore.xsq.ts)
  alterparam hint_tr=$&v(xdut.xcore.xsq.tr)
  alterparam hint_q7c=$&v(xdut.xcore.xav.q7c)
  alterparam hint_td=$&v(xdut.xcore.xav.td)
  alterparam hint_iav=$&v(xdut.xcore.iav)
  alterparam hint_a8=$&v(xdut.xcore.xrt.a8)
  alterparam hint_c10=$&v(xdut.xcore.xrt.c10)
  alterparam hint_c8=$&v(xdut.xcore.xrt.c8)
  alterparam hint_ng10=$&v(xdut.xcore.xrt.ng10)
  alterparam hint_od=$&v(xdut.xcore.xrt.od)
  alterparam hint_os1=$&v(xdut.xcore.xrt.os1)
  alterparam hint_os2=$&v(xdut.xcore.xrt.os2)
  alterparam hint_p9=$&v(xdut.xcore.xrt.p9)
  alterparam hint_vg10=$&v(xdut.xcore.xrt.vg10)
  alterparam hint_x9=$&v(xdut.xcore.xrt.x9)
  alterparam hint_y10=$&v(xdut.xcore.xrt.y10)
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
    let p = p + 1
  end

  reset
  let k = k + 1
end
.endc
.end
