* lattdice_hold_write: the supply current of dimpl_lattdice_1 after a write of a given length

.param write=2n
.param write_one='write'
.param write_zero='write'
.param pulse=0
.param bit=1
.include run.inc
.include dimpl_lattdice_1.sp

.param tr=83.333p
.param length='bit > 0 ? write_one : write_zero'
.param close='21n + max(length, pulse)'
.param idle='pulse > 0 ? 0 : vdd'
.param t_rise='pulse > 0 ? close - pulse : close - 2 * tr'
.param d_before='(1 - bit) * vdd'
.param d_bit='bit * vdd'

VDD vdd 0 'vdd'
VSS vss 0 0

* GATE high from the operating point, or low from 1 ns and high for pulse before the close
VG gate 0 PWL(0 'vdd' 1n 'vdd' '1n+tr' 'idle' 't_rise' 'idle' 't_rise+tr' 'vdd'
+ 'close' 'vdd' 'close+tr' 0)

* D opposite to bit, its edge length before the close, opposite again 1 ns after it
VD d 0 PWL(0 'd_before' 'close-length' 'd_before' 'close-length+tr' 'd_bit'
+ 'close+1n' 'd_bit' 'close+1n+tr' 'd_before')

XDUT d gate q vdd vss dimpl_lattdice_1
CQ q 0 10f

* The integration settings of lattdice_hold, whose comment says why the p nodes need them.
.options chgtol=1e-17 reltol=1e-4 method=gear
.tran 10p 'close + 1.005u' 0 1n

.control
set num_threads=1
set failed = 0

foreach dv 1 0
  alterparam bit = $dv
  reset
  run
  let v = v(vdd)[0]
  let vlo = 0.1 * v
  let vmid = 0.5 * v
  let vhi = 0.9 * v
  let fails = $failed
  if $dv = 1
    set b = one
    set p_high = ( p0 p2 )
    set p_low = ( p1 p3 )
    set x_low = ( x0 x2 )
    set x_high = ( x1 x3 )
  else
    set b = zero
    set p_high = ( p1 p3 )
    set p_low = ( p0 p2 )
    set x_low = ( x1 x3 )
    set x_high = ( x0 x2 )
  end

  * the write: D's edge to GATE's falling 50 %, and GATE's pulse if it rose
  let t_edge = -1
  let t_close = -1
  meas tran t_edge WHEN v(d)=$&vmid CROSS=1
  meas tran t_close WHEN v(gate)=$&vmid FALL=LAST
  if t_edge < 0 | t_close < t_edge
    let fails = fails + 1
  end
  let ns = 1e9 * (t_close - t_edge)
  echo "{$b}_write_ns = $&ns"
  let g_min = v
  meas tran g_min MIN v(gate) FROM=2e-9 TO=$&t_edge
  if g_min < vmid
    let t_open = -1
    meas tran t_open WHEN v(gate)=$&vmid RISE=1
    let ns = 1e9 * (t_close - t_open)
    echo "{$b}_pulse_ns = $&ns"
    if t_open < 0
      let fails = fails + 1
    end
  end

  * instants: just before the close, 10 ns after it, the end of the hold
  let t = t_close - 41.667e-12
  set t_pre = "$&t"
  let t = t_close + 10e-9
  set t_10 = "$&t"
  let t = t_close + 1e-6
  set t_end = "$&t"
  let t = t_close + 1e-6 - 10e-9
  set t_last = "$&t"

  * p nodes at 1 just before the close and at the end, above vdd/2 at the end
  foreach p $p_high
    let c = -1
    let z = -1
    meas tran c FIND v(xdut.{$p}) AT=$t_pre
    meas tran z FIND v(xdut.{$p}) AT=$t_end
    echo "{$b}_{$p}_close_v = $&c"
    echo "{$b}_{$p}_end_v = $&z"
    if c < 0 | z < vmid
      let fails = fails + 1
    end
  end

  * p nodes at 0 at the end, below vdd/2
  foreach p $p_low
    let z = v
    meas tran z FIND v(xdut.{$p}) AT=$t_end
    echo "{$b}_{$p}_end_v = $&z"
    if z > vmid
      let fails = fails + 1
    end
  end

  * the stored bit 10 ns after the close and at the end
  foreach t $t_10 $t_end
    foreach x $x_low
      let lvl = v
      meas tran lvl FIND v(xdut.{$x}) AT=$t
      if lvl > vlo
        let fails = fails + 1
      end
    end
    foreach x $x_high
      let lvl = 0
      meas tran lvl FIND v(xdut.{$x}) AT=$t
      if lvl < vhi
        let fails = fails + 1
      end
    end
    let lvl = (1 - $dv) * v
    meas tran lvl FIND v(q) AT=$t
    if abs(lvl - $dv * v) > vlo
      let fails = fails + 1
    end
  end

  * supply current, nA into the cell; a measure that fails leaves 1 A out of it, which counts
  let i_10 = 1
  let i_end = 1
  meas tran i_10 FIND i(vdd) AT=$t_10
  meas tran i_end AVG i(vdd) FROM=$t_last TO=$t_end
  if i_10 >= 0 | i_end >= 0
    let fails = fails + 1
  end
  let na = -1e9 * i_10
  let nz = -1e9 * i_end
  echo "{$b}_current_10ns_na = $&na"
  echo "{$b}_current_end_na = $&nz"
  set failed = "$&fails"
end

echo "fails = $failed"
quit
.endc
.end
