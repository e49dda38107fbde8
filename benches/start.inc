* ---------------------------------------------------------------------------
* start.inc : operating point of the whole chain by a supply sweep
* ---------------------------------------------------------------------------
* Newton's method alone does not find the chain's operating point reliably
* from scratch, and a fallback to a transient operating point drops the .ic
* on C_AV. The supply is therefore swept up from 1 V, where the chain is
* still off and the first point converges without hints, with C_AV open and
* each step starting from the last. Every later run starts from the hints
* that the run before it left. Leaves the zero-input AV, I_OUT and Q6
* current in vfree, ifree and qfree, and vnow.
* Steps are 10 mV. At slow_cold 20 mV steps lost the solution, near 2.0 V,
* where the squarer and replica turn on with Q6 still off and AV moves by up
* to 7 mV for each mV of supply, and again near 2.7 V.
* The extracted leaves' own nets, which no schematic names, get hints too
* (hints_drawn). Without them a held operating point at fast_hot needed
* gmin and source stepping. The preset walk takes them while drawn_hints is
* set, which a bench that includes the walk on other netlists never sets.

let vsupply   = @vdd[dc]
let sweepstep = (vsupply - 1)/ceil((vsupply - 1)/0.01)
* half a step past the end, because rounding can drop the last point
let sweepstop = vsupply + sweepstep/2
.include benches/hints_clear.inc
.include benches/hints_drawn_clear.inc
set drawn_hints
reset
* The sweep runs at reltol 1e-3 and only gives the hints for the runs at
* 1e-4 that follow. At 1e-4 Newton's method lost it at slow_cold, where it
* could not settle the bandgap's diodes within tolerance.
option reltol=1e-3
.include benches/hints_save.inc
.include benches/hints_drawn_save.inc
save v(vdd) i(vmo)
dc vdd 1 $&sweepstop $&sweepstep
option reltol=1e-4
let hintpoint = length(v(xdut.xcore.av)) - 1
.include benches/hints_take.inc
.include benches/hints_drawn_take.inc
let vfree = v(xdut.xcore.av)[hintpoint]
let vlast = v(vdd)[hintpoint]
let ifree = i(vmo)[hintpoint]
let qfree = 16*@q.xdut.xcore.xav.xq6_0.qnpn13g2[ic]
set carry_free = "$&vfree"
set carry_last = "$&vlast"
set carry_ifree = "$&ifree"
set carry_qfree = "$&qfree"
destroy all
if abs($carry_last - vsupply) > 1e-3
  echo "supply sweep ended at $carry_last V, not $&vsupply V"
  quit 1
end
let vfree = $carry_free
let ifree = $carry_ifree
let qfree = $carry_qfree
let vnow  = vfree
echo "zero-input operating point: AV $&vfree V"
