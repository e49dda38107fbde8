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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-3

* ---------------------------------------------------------------- input points and sweep
* DC I_IN in units of I_B: both FS peaks, zero and the FS RMS level
compose points values -0.75 0 0.53 0.75
let perdecade = 40
let fstart    = 1e3
let fstop     = 1e11
let expected  = floor(perdecade*log10(fstop/fstart) + 0.5) + 1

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
    if length(frequency) ne expected
      echo "ac run with $probe at point $&p ended early"
      quit 1
    end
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
