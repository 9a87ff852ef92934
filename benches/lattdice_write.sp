* lattdice_write: dimpl_lattdice_1 function, writes, holds, delays and inner clock edges.
* run from the project root (CORNER = typ, slow, sf or sfc; widths optional, in um):
*   sh benches/sim.sh --cell dimpl_lattdice_1 lattdice_write CORNER [DEVICE=W_UM ...]
* Files beside the deck at run time (written by benches/sim.sh): run.inc (corner library,
* vdd, temperature) and dimpl_lattdice_1.sp (the CDL, each device called as X; it names the
* inner nets x0..x3, p0..p3, db, gn0, gp0, gn2, gp2).
* The deck is latdice_write's, for the TDICE latch, with one check more: at each instant
* where the x nodes are checked, a p node whose x(i-1) is at 1 must be above vdd/2 and one
* whose x(i-1) is at 0 within 10 % of vdd of 0.
*
* One transient, GATE=1 from t=0 (the operating point is the transparent latch, D=0):
*   W1  2 ns  D rises, GATE=1        write D=1 over a stored 0 (x0: 1 -> 0)   D->Q rise
*   W2  4 ns  D falls, GATE=1        write D=0 over a stored 1 (x0: 0 -> 1)   D->Q fall
*   H0  6 ns  GATE falls; D toggles 7..11 ns, Q must hold 0
*   W3 12 ns  GATE rises, D=1        write D=1 over a stored 0                GATE->Q rise
*   H1 14 ns  GATE falls; D toggles 15..19 ns, Q must hold 1
*   W4 20 ns  GATE rises, D=0        write D=0 over a stored 1                GATE->Q fall
*   H2 22 ns  GATE falls; D toggles 23..24 ns, Q must hold 0
* Inputs are straight ramps, 20..80 % in 50 ps (0..100 % in 83.3 ps); Q drives 10 fF.
* Delays at 50 % of vdd. A write settles when every x node is within 10 % of vdd of its
* rail: t_settle is from the causing edge's 50 % to the last node entering its band.
* fails counts the checks missed (0: all passed): each x node within 10 % of its rail
* 1.9 ns after each write and at the end of each hold; Q within 10 % of its rail while
* transparent and in each hold; every delay measured; every inner clock edge under 100 ps.

.include run.inc
.include dimpl_lattdice_1.sp

.param tr=83.333p

VDD vdd 0 'vdd'
VSS vss 0 0
VG gate 0 PWL(0 'vdd' 6n 'vdd' '6n+tr' 0 12n 0 '12n+tr' 'vdd' 14n 'vdd' '14n+tr' 0
+ 20n 0 '20n+tr' 'vdd' 22n 'vdd' '22n+tr' 0)
VD d 0 PWL(0 0 2n 0 '2n+tr' 'vdd' 4n 'vdd' '4n+tr' 0
+ 7n 0 '7n+tr' 'vdd' 8n 'vdd' '8n+tr' 0 9n 0 '9n+tr' 'vdd' 10n 'vdd' '10n+tr' 0
+ 11n 0 '11n+tr' 'vdd'
+ 15n 'vdd' '15n+tr' 0 16n 0 '16n+tr' 'vdd' 17n 'vdd' '17n+tr' 0 18n 0 '18n+tr' 'vdd'
+ 19n 'vdd' '19n+tr' 0
+ 23n 0 '23n+tr' 'vdd' 24n 'vdd' '24n+tr' 0)
XDUT d gate q vdd vss dimpl_lattdice_1
CQ q 0 10f

.tran 5p 25.5n

.control
set num_threads=1
run
let v = v(vdd)[0]
let vlo = 0.1 * v
let vmid = 0.5 * v
let vhi = 0.9 * v
let v20 = 0.2 * v
let v80 = 0.8 * v
let fails = 0
echo "vdd_v = $&v"

* delays into 10 fF, 50 % to 50 %, and Q slews 20..80 %, ps (-1: Q never made the edge)
foreach m tdq_rise tdq_fall tgq_rise tgq_fall q_slew_rise q_slew_fall
  let {$m} = -1e-12
end
meas tran tdq_rise TRIG v(d) VAL=$&vmid RISE=1 TARG v(q) VAL=$&vmid RISE=1
meas tran tdq_fall TRIG v(d) VAL=$&vmid FALL=1 TARG v(q) VAL=$&vmid FALL=1
meas tran tgq_rise TRIG v(gate) VAL=$&vmid TD=11.5n RISE=1 TARG v(q) VAL=$&vmid TD=11.5n RISE=1
meas tran tgq_fall TRIG v(gate) VAL=$&vmid TD=19.5n RISE=1 TARG v(q) VAL=$&vmid TD=19.5n FALL=1
meas tran q_slew_rise TRIG v(q) VAL=$&v20 TD=11.5n RISE=1 TARG v(q) VAL=$&v80 TD=11.5n RISE=1
meas tran q_slew_fall TRIG v(q) VAL=$&v80 TD=19.5n FALL=1 TARG v(q) VAL=$&v20 TD=19.5n FALL=1
foreach m tdq_rise tdq_fall tgq_rise tgq_fall q_slew_rise q_slew_fall
  let t_ps = $m * 1e12
  echo "{$m}_ps = $&t_ps"
end

* settle of each write: the causing edge at 50 % to the last x node inside its 10 % band
* (-1: a node never entered its band).
* W1 and W3 store D=1 (x0 x2 fall, x1 x3 rise); W2 and W4 store D=0.
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(d) VAL=$&vmid TD=1.5n RISE=1 TARG v(xdut.x0) VAL=$&vlo TD=1.5n FALL=1
meas tran s1 TRIG v(d) VAL=$&vmid TD=1.5n RISE=1 TARG v(xdut.x1) VAL=$&vhi TD=1.5n RISE=1
meas tran s2 TRIG v(d) VAL=$&vmid TD=1.5n RISE=1 TARG v(xdut.x2) VAL=$&vlo TD=1.5n FALL=1
meas tran s3 TRIG v(d) VAL=$&vmid TD=1.5n RISE=1 TARG v(xdut.x3) VAL=$&vhi TD=1.5n RISE=1
let w1_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w1_settle_ps = -1
end
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(d) VAL=$&vmid TD=3.5n FALL=1 TARG v(xdut.x0) VAL=$&vhi TD=3.5n RISE=1
meas tran s1 TRIG v(d) VAL=$&vmid TD=3.5n FALL=1 TARG v(xdut.x1) VAL=$&vlo TD=3.5n FALL=1
meas tran s2 TRIG v(d) VAL=$&vmid TD=3.5n FALL=1 TARG v(xdut.x2) VAL=$&vhi TD=3.5n RISE=1
meas tran s3 TRIG v(d) VAL=$&vmid TD=3.5n FALL=1 TARG v(xdut.x3) VAL=$&vlo TD=3.5n FALL=1
let w2_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w2_settle_ps = -1
end
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(gate) VAL=$&vmid TD=11.5n RISE=1 TARG v(xdut.x0) VAL=$&vlo TD=11.5n FALL=1
meas tran s1 TRIG v(gate) VAL=$&vmid TD=11.5n RISE=1 TARG v(xdut.x1) VAL=$&vhi TD=11.5n RISE=1
meas tran s2 TRIG v(gate) VAL=$&vmid TD=11.5n RISE=1 TARG v(xdut.x2) VAL=$&vlo TD=11.5n FALL=1
meas tran s3 TRIG v(gate) VAL=$&vmid TD=11.5n RISE=1 TARG v(xdut.x3) VAL=$&vhi TD=11.5n RISE=1
let w3_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w3_settle_ps = -1
end
let s0 = -1
let s1 = -1
let s2 = -1
let s3 = -1
meas tran s0 TRIG v(gate) VAL=$&vmid TD=19.5n RISE=1 TARG v(xdut.x0) VAL=$&vhi TD=19.5n RISE=1
meas tran s1 TRIG v(gate) VAL=$&vmid TD=19.5n RISE=1 TARG v(xdut.x1) VAL=$&vlo TD=19.5n FALL=1
meas tran s2 TRIG v(gate) VAL=$&vmid TD=19.5n RISE=1 TARG v(xdut.x2) VAL=$&vhi TD=19.5n RISE=1
meas tran s3 TRIG v(gate) VAL=$&vmid TD=19.5n RISE=1 TARG v(xdut.x3) VAL=$&vlo TD=19.5n FALL=1
let w4_settle_ps = 1e12 * max(max(s0, s1), max(s2, s3))
if min(min(s0, s1), min(s2, s3)) < 0
  let w4_settle_ps = -1
end
foreach w w1 w2 w3 w4
  let t_ps = {$w}_settle_ps
  echo "{$w}_settle_ps = $&t_ps"
end

* worst distance of any x node from its expected rail, % of vdd: 1.9 ns after each write
* (GATE still 1) and at the end of each hold (GATE 0, D toggled)
compose t_at values 3.9e-9 5.9e-9 11.9e-9 13.9e-9 19.9e-9 21.9e-9 25.4e-9
compose d_at values 1 0 0 1 1 0 0
let k = 0
foreach s w1 w2 h0 w3 h1 w4 h2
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
  * p0 and p2 follow x3 and x1 (at 1 when D=1 is stored), p1 and p3 follow x0 and x2
  meas tran b0 FIND v(xdut.p0) AT=$&t
  meas tran b1 FIND v(xdut.p1) AT=$&t
  meas tran b2 FIND v(xdut.p2) AT=$&t
  meas tran b3 FIND v(xdut.p3) AT=$&t
  let p_high = dv * min(b0, b2) + (1 - dv) * min(b1, b3)
  let p_low = dv * max(abs(b1), abs(b3)) + (1 - dv) * max(abs(b0), abs(b2))
  echo "{$s}_p_high_v = $&p_high"
  echo "{$s}_p_low_v = $&p_low"
  if p_high < vmid | p_low > vlo
    let fails = fails + 1
  end
  let k = k + 1
end

* Q, % of vdd: while transparent, from 1 ns after each D edge, and in each hold while D toggles
meas tran q1 MIN v(q) FROM=3n TO=4n
meas tran q2 MAX v(q) FROM=5n TO=6n
meas tran q3 MAX v(q) FROM=6.5n TO=12n
meas tran q4 MIN v(q) FROM=14.5n TO=20n
meas tran q5 MAX v(q) FROM=22.5n TO=25.5n
let w1_q_min_pct = 100 * q1 / v
let w2_q_max_pct = 100 * q2 / v
let h0_q_max_pct = 100 * q3 / v
let h1_q_min_pct = 100 * q4 / v
let h2_q_max_pct = 100 * q5 / v
foreach m w1_q_min_pct w2_q_max_pct h0_q_max_pct h1_q_min_pct h2_q_max_pct
  let p = $m
  echo "$m = $&p"
end
if w1_q_min_pct < 90 | h1_q_min_pct < 90
  let fails = fails + 1
end
if min(min(tdq_rise, tdq_fall), min(tgq_rise, tgq_fall)) < 0
  let fails = fails + 1
end
if w2_q_max_pct > 10 | h0_q_max_pct > 10 | h2_q_max_pct > 10
  let fails = fails + 1
end

* inner clock edges, 20..80 %, into the cell's own load (GATE rises at 12 ns, falls at 14 ns)
foreach e gn0_fall gp0_rise gn2_fall gp2_rise gn0_rise gp0_fall gn2_rise gp2_fall
  let {$e} = 1
  let {$e}_1090 = 1
end
meas tran gn0_fall TRIG v(xdut.gn0) VAL=$&v80 TD=11.5n FALL=1 TARG v(xdut.gn0) VAL=$&v20 TD=11.5n FALL=1
meas tran gp0_rise TRIG v(xdut.gp0) VAL=$&v20 TD=11.5n RISE=1 TARG v(xdut.gp0) VAL=$&v80 TD=11.5n RISE=1
meas tran gn2_fall TRIG v(xdut.gn2) VAL=$&v80 TD=11.5n FALL=1 TARG v(xdut.gn2) VAL=$&v20 TD=11.5n FALL=1
meas tran gp2_rise TRIG v(xdut.gp2) VAL=$&v20 TD=11.5n RISE=1 TARG v(xdut.gp2) VAL=$&v80 TD=11.5n RISE=1
meas tran gn0_rise TRIG v(xdut.gn0) VAL=$&v20 TD=13.5n RISE=1 TARG v(xdut.gn0) VAL=$&v80 TD=13.5n RISE=1
meas tran gp0_fall TRIG v(xdut.gp0) VAL=$&v80 TD=13.5n FALL=1 TARG v(xdut.gp0) VAL=$&v20 TD=13.5n FALL=1
meas tran gn2_rise TRIG v(xdut.gn2) VAL=$&v20 TD=13.5n RISE=1 TARG v(xdut.gn2) VAL=$&v80 TD=13.5n RISE=1
meas tran gp2_fall TRIG v(xdut.gp2) VAL=$&v80 TD=13.5n FALL=1 TARG v(xdut.gp2) VAL=$&v20 TD=13.5n FALL=1
* the same edges 10..90 %, so the 100 ps budget holds read either way
meas tran gn0_fall_1090 TRIG v(xdut.gn0) VAL=$&vhi TD=11.5n FALL=1 TARG v(xdut.gn0) VAL=$&vlo TD=11.5n FALL=1
meas tran gp0_rise_1090 TRIG v(xdut.gp0) VAL=$&vlo TD=11.5n RISE=1 TARG v(xdut.gp0) VAL=$&vhi TD=11.5n RISE=1
meas tran gn2_fall_1090 TRIG v(xdut.gn2) VAL=$&vhi TD=11.5n FALL=1 TARG v(xdut.gn2) VAL=$&vlo TD=11.5n FALL=1
meas tran gp2_rise_1090 TRIG v(xdut.gp2) VAL=$&vlo TD=11.5n RISE=1 TARG v(xdut.gp2) VAL=$&vhi TD=11.5n RISE=1
meas tran gn0_rise_1090 TRIG v(xdut.gn0) VAL=$&vlo TD=13.5n RISE=1 TARG v(xdut.gn0) VAL=$&vhi TD=13.5n RISE=1
meas tran gp0_fall_1090 TRIG v(xdut.gp0) VAL=$&vhi TD=13.5n FALL=1 TARG v(xdut.gp0) VAL=$&vlo TD=13.5n FALL=1
meas tran gn2_rise_1090 TRIG v(xdut.gn2) VAL=$&vlo TD=13.5n RISE=1 TARG v(xdut.gn2) VAL=$&vhi TD=13.5n RISE=1
meas tran gp2_fall_1090 TRIG v(xdut.gp2) VAL=$&vhi TD=13.5n FALL=1 TARG v(xdut.gp2) VAL=$&vlo TD=13.5n FALL=1
let clk_max = 0
foreach e gn0_fall gp0_rise gn2_fall gp2_rise gn0_rise gp0_fall gn2_rise gp2_fall gn0_fall_1090 gp0_rise_1090 gn2_fall_1090 gp2_rise_1090 gn0_rise_1090 gp0_fall_1090 gn2_rise_1090 gp2_fall_1090
  let t_ps = $e * 1e12
  echo "{$e}_ps = $&t_ps"
  let clk_max = max(clk_max, t_ps)
end
* (an edge that never happened reads 1e12 ps and counts as a fail)
echo "clk_edge_max_ps = $&clk_max"
if clk_max > 100
  let fails = fails + 1
end

echo "fails = $&fails"
quit
.endc
.end
