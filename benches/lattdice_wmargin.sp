* lattdice_wmargin: does dimpl_lattdice_1 write, and how fast, with given device widths?
* run from the project root (CORNER = typ, slow, sf or sfc; widths optional, in um):
*   sh benches/sim.sh --cell dimpl_lattdice_1 lattdice_wmargin CORNER [DEVICE=W_UM ...]
* the sweeps behind the cell's note (fixed lists, one folder per run):
*   for c in slow sf sfc; do for w in WIDTHS; do
*     sh benches/sim.sh --cell dimpl_lattdice_1 lattdice_wmargin $c MTN1=$w MTN2=$w; done; done
*   for c in sf sfc; do for w in WIDTHS; do
*     sh benches/sim.sh --cell dimpl_lattdice_1 lattdice_wmargin $c MNI0=$w MNI1=$w; done; done
* benches/sim.sh writes the widths into the run's copy of the cell; nothing else changes.
*
* The hard write: x0 (and x2) at 1, pulled to 0 through MTN1 (with MTP1) and the input
* inverter's NMOS MNI0, MNI1, against the pull-up stack of x0 (x2), which stays on until x3
* (x1) has flipped and its block transistor has passed the 1 to p0 (p2).
*   W1  1 ns  D rises, GATE=1          D=1 over a stored 0 (x0: 1 -> 0), the hard write
*   W2 14 ns  GATE rises, D=0          D=0 over a stored 1 (x0: 0 -> 1)
*   W3 26 ns  GATE rises, D=1          D=1 over a stored 0 (x0: 1 -> 0), TG opens on db=0
* GATE stays 1 for 10 ns after each write, then closes; the levels are read 1 ns later.
* A write counts (writes = 1) when every x node is within 10 % of vdd of its rail after
* every close.
* t_settle: the causing edge's 50 % to the last x node entering its 10 % band.

.include run.inc
.include dimpl_lattdice_1.sp

.param tr=83.333p

VDD vdd 0 'vdd'
VSS vss 0 0
VG gate 0 PWL(0 'vdd' 11n 'vdd' '11n+tr' 0 14n 0 '14n+tr' 'vdd' 24n 'vdd' '24n+tr' 0
+ 26n 0 '26n+tr' 'vdd' 36n 'vdd' '36n+tr' 0)
VD d 0 PWL(0 0 1n 0 '1n+tr' 'vdd' 13n 'vdd' '13n+tr' 0 25n 0 '25n+tr' 'vdd')
XDUT d gate q vdd vss dimpl_lattdice_1
CQ q 0 10f

.tran 5p 38n

.control
set num_threads=1
run
let v = v(vdd)[0]
let vlo = 0.1 * v
let vmid = 0.5 * v
let vhi = 0.9 * v
echo "vdd_v = $&v"
let fails = 0

* settle times, ps (-1: a node never entered its band)
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(d) VAL=$&vmid RISE=1 TARG v(xdut.x0) VAL=$&vlo FALL=1
meas tran s1 TRIG v(d) VAL=$&vmid RISE=1 TARG v(xdut.x1) VAL=$&vhi RISE=1
meas tran s2 TRIG v(d) VAL=$&vmid RISE=1 TARG v(xdut.x2) VAL=$&vlo FALL=1
meas tran s3 TRIG v(d) VAL=$&vmid RISE=1 TARG v(xdut.x3) VAL=$&vhi RISE=1
let w1_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w1_settle_ps = -1
end
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(gate) VAL=$&vmid TD=13.5n RISE=1 TARG v(xdut.x0) VAL=$&vhi TD=13.5n RISE=1
meas tran s1 TRIG v(gate) VAL=$&vmid TD=13.5n RISE=1 TARG v(xdut.x1) VAL=$&vlo TD=13.5n FALL=1
meas tran s2 TRIG v(gate) VAL=$&vmid TD=13.5n RISE=1 TARG v(xdut.x2) VAL=$&vhi TD=13.5n RISE=1
meas tran s3 TRIG v(gate) VAL=$&vmid TD=13.5n RISE=1 TARG v(xdut.x3) VAL=$&vlo TD=13.5n FALL=1
let w2_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w2_settle_ps = -1
end
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(gate) VAL=$&vmid TD=25.5n RISE=1 TARG v(xdut.x0) VAL=$&vlo TD=25.5n FALL=1
meas tran s1 TRIG v(gate) VAL=$&vmid TD=25.5n RISE=1 TARG v(xdut.x1) VAL=$&vhi TD=25.5n RISE=1
meas tran s2 TRIG v(gate) VAL=$&vmid TD=25.5n RISE=1 TARG v(xdut.x2) VAL=$&vlo TD=25.5n FALL=1
meas tran s3 TRIG v(gate) VAL=$&vmid TD=25.5n RISE=1 TARG v(xdut.x3) VAL=$&vhi TD=25.5n RISE=1
let w3_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w3_settle_ps = -1
end
foreach w w1 w2 w3
  let t_ps = {$w}_settle_ps
  echo "{$w}_settle_ps = $&t_ps"
end

* worst distance of any x node from its expected rail, % of vdd, 1 ns after each close
compose t_at values 12e-9 25e-9 37e-9
compose d_at values 1 0 1
let k = 0
foreach s w1 w2 w3
  let t = t_at[k]
  let dv = d_at[k]
  meas tran a0 FIND v(xdut.x0) AT=$&t
  meas tran a1 FIND v(xdut.x1) AT=$&t
  meas tran a2 FIND v(xdut.x2) AT=$&t
  meas tran a3 FIND v(xdut.x3) AT=$&t
  * stored D=1: x0 = x2 = 0, x1 = x3 = vdd
  let e_even = (1 - dv) * v
  let e_odd = dv * v
  let err = max(max(abs(a0 - e_even), abs(a2 - e_even)), max(abs(a1 - e_odd), abs(a3 - e_odd)))
  let err_pct = 100 * err / v
  echo "{$s}_rail_err_pct = $&err_pct"
  if err_pct > 10
    let fails = fails + 1
  end
  let k = k + 1
end

* the contest while W1 writes: db and x0 when x3 crosses vdd/2 (the DICE flips; -1: never),
* and x0 5 ns after the D edge (near 0 once written; a failed write stalls it between rails)
let x3_flip = -1
let w1_db_at_flip_v = -1
let w1_x0_at_flip_v = -1
meas tran x3_flip WHEN v(xdut.x3)=$&vmid RISE=1
if x3_flip > 0
  meas tran w1_db_at_flip_v FIND v(xdut.db) AT=$&x3_flip
  meas tran w1_x0_at_flip_v FIND v(xdut.x0) AT=$&x3_flip
end
meas tran w1_x0_5ns_v FIND v(xdut.x0) AT=6n
meas tran w1_db_5ns_v FIND v(xdut.db) AT=6n
foreach m w1_db_at_flip_v w1_x0_at_flip_v w1_x0_5ns_v w1_db_5ns_v
  let p = $m
  echo "$m = $&p"
end

echo "fails = $&fails"
let writes = fails = 0
echo "writes = $&writes"
quit
.endc
.end
