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
* Typical voltages at 3.0 V, with the nodes that hang from VDD moved with it.
* Without them Newton's method does not reach the chain's operating point at
* 2.7 V and -20 C, even with gmin and source stepping.
.nodeset v(xdut.vb)=1.431               v(xdut.xbias.nb1)=0.715         v(xdut.vcasn)=1.851
.nodeset v(xdut.xbias.nc1)=0.734        v(xdut.vcol)=1.555              v(xdut.xbias.vgcol)={vdd-0.233}
.nodeset v(xdut.xbias.ng1)=0.750        v(xdut.xbias.ng2)=1.513         v(xdut.vbp)={vdd-1.060}
.nodeset v(xdut.vbpc)={vdd-1.468}       v(xdut.vbn)=0.927
.nodeset v(xdut.cp)=1.474               v(xdut.cn)=1.490                v(xdut.xpair.tail)=0.558
.nodeset v(xdut.xpair.ep)=0.675         v(xdut.xpair.en)=0.675
.nodeset v(xdut.xcore.xsq.a)=0.737      v(xdut.xcore.xsq.c1)=0.675      v(xdut.xcore.xsq.y)=0.741
.nodeset v(xdut.xcore.av)=0.581         v(xdut.xcore.xsq.ps)={vdd-0.240} v(xdut.xcore.xsq.ra)=0.737
.nodeset v(xdut.xcore.xsq.rc1)=0.675    v(xdut.xcore.xsq.rd)={vdd-1.161} v(xdut.xcore.xsq.ren)=0.675
.nodeset v(xdut.xcore.xsq.rep)=0.675    v(xdut.xcore.xsq.rin)=1.426     v(xdut.xcore.xsq.rip)=1.426
.nodeset v(xdut.xcore.xsq.rk)=1.489     v(xdut.xcore.xsq.ro)=0.699      v(xdut.xcore.xsq.rs)={vdd-0.238}
.nodeset v(xdut.xcore.xsq.rtl)=0.558    v(xdut.xcore.xsq.rx)=1.474      v(xdut.xcore.xsq.ry)=0.741
.nodeset v(xdut.xcore.xsq.tg)=0.722     v(xdut.xcore.xsq.ts)={vdd-0.289} v(xdut.xcore.xsq.tr)={vdd-0.289}
.nodeset v(xdut.xcore.xav.q7c)=0.997    v(xdut.xcore.xav.td)={vdd-0.707}
.nodeset v(xdut.xcore.iav)=1.308        v(xdut.xcore.xrt.a8)=0.580      v(xdut.xcore.xrt.c10)=1.505
.nodeset v(xdut.xcore.xrt.c8)=0.796     v(xdut.xcore.xrt.ng10)=1.333    v(xdut.xcore.xrt.od)={vdd-0.782}
.nodeset v(xdut.xcore.xrt.os1)={vdd-0.475} v(xdut.xcore.xrt.os2)={vdd-0.478} v(xdut.xcore.xrt.p9)={vdd-0.289}
.nodeset v(xdut.xcore.xrt.vg10)=2.567   v(xdut.xcore.xrt.x9)=1.257      v(xdut.xcore.xrt.y10)=0.629

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* A failed operating point must stop the run. ngspice would otherwise fall
* back to a transient from zero and linearise the chain wherever that ends.
set strict_errorhandling
optran 1 1 1 0 10u 0

* ---------------------------------------------------------------- input points and sweep
* DC I_IN in units of I_B: both FS peaks, zero and the FS RMS level
compose points values -0.75 0 0.53 0.75
let perdecade = 40
let fstart    = 1e3
let fstop     = 1e11

* ---------------------------------------------------------------- bias current
op
let ipos = @q.xdut.xpair.xqp_0.qnpn13g2[ic]+@q.xdut.xpair.xqp_1.qnpn13g2[ic]+@q.xdut.xpair.xqp_2.qnpn13g2[ic]+@q.xdut.xpair.xqp_3.qnpn13g2[ic]
let ineg = @q.xdut.xpair.xqn_0.qnpn13g2[ic]+@q.xdut.xpair.xqn_1.qnpn13g2[ic]+@q.xdut.xpair.xqn_2.qnpn13g2[ic]+@q.xdut.xpair.xqn_3.qnpn13g2[ic]
set carry_pos = "$&ipos"
set carry_neg = "$&ineg"
destroy all
let ib = ($carry_pos + $carry_neg)/2
echo "$&ib" > bias

let p = 0
while p < length(points)
  let iin   = points[p]*ib
  let isink = -iin
  alter @ipk[dc] = $&iin
  alter @ipx[dc] = $&isink

  * ---------------------------------------------------------- loop device currents
  op
  let q1  = @q.xdut.xcore.xsq.xq1_0.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_1.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_2.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_3.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_4.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_5.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_6.qnpn13g2[ic]+@q.xdut.xcore.xsq.xq1_7.qnpn13g2[ic]
  let qr1 = @q.xdut.xcore.xsq.xqr1_0.qnpn13g2[ic]+@q.xdut.xcore.xsq.xqr1_1.qnpn13g2[ic]
  let qc8 = @q.xdut.xcore.xrt.xqc8_0.qnpn13g2[ic]+@q.xdut.xcore.xrt.xqc8_1.qnpn13g2[ic]
  echo "$&iin $&q1 $&qr1 $&qc8" > point$&p
  destroy all

  * ---------------------------------------------------------- one node driven per run
  foreach probe ipk ipa iprk ipra ipiav ipa8
    alter $probe acmag = 1
    save v(xdut.cn) v(xdut.xcore.xsq.a) v(xdut.xcore.xsq.rk) v(xdut.xcore.xsq.ra) v(xdut.xcore.iav) v(xdut.xcore.xrt.a8)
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
.endc
.end
