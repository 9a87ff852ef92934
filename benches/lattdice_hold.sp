* lattdice_hold: the hold of dimpl_lattdice_1, its p and x levels, supply current and retention
* run from the project root (CORNER = typ, slow, sf or sfc; widths optional, in um):
*   sh benches/sim.sh --cell dimpl_lattdice_1 lattdice_hold CORNER [DEVICE=W_UM ...]
* Files beside the deck at run time (written by benches/sim.sh): run.inc (corner library,
* vdd, temperature) and dimpl_lattdice_1.sp (the CDL, each device called as X).
*
* Each stored bit is written by a real write (D, then GATE falls; no .ic) and then held with
* D opposite to it. A p node at 1 was charged through its block transistor while the latch
* wrote, and it floats once GATE falls.
*   L   op    GATE=1 and D=0 for ever (the operating point), GATE falls at 1 ns:
*             bit 0 after the longest write, which gives the highest p level
*   R  21 ns  GATE rises with D=0, D rises at 22 ns, GATE falls at 24 ns, D falls at 25 ns:
*             bit 1 after a 2 ns write, held for one hold with D=0
*   F         GATE rises 1 ns after that hold and falls 2 ns later, D rises 1 ns after that:
*             bit 0 after a 2 ns write, held for one hold with D=1
* The first transient holds for 1 us. A second one holds for 10 ms, for the retention time
* (from the close until the first p node crosses vdd/2, a 1 falling or a 0 rising, or
* retention_over_us when none does within the hold) and for the levels and the current
* halfway and at its end, which show whether the p nodes have settled. Its second close is placed at 10.01 ms and its
* first hold is read at 10 ms. ngspice writes a number into a command with 6 digits, 10 ns
* at 10 ms, so every instant that the second transient reads is a round number.
* Inputs are straight ramps, 20..80 % in 50 ps (0..100 % in 83.3 ps); Q drives 10 fF.
* The close is GATE's falling 50 %. Supply currents, in nA into the cell, are read 10 ns
* after the close and as the mean over the last 10 ns of a 1 us hold, and at the end of a
* 10 ms hold.
* fails counts the checks missed (0: all passed): each x node within 10 % of vdd of its rail
* and Q within 10 % of its rail 10 ns after each close and at the end of each hold, in both
* transients; in the 1 us holds, each p node at 1 above vdd/2 10 ns after the close and at
* the end, and each p node at 0 below vdd/2 at the end; Q within 10 % of vdd of 0 while GATE
* opens at 21 ns; every figure measured.

.include run.inc
.include dimpl_lattdice_1.sp

.param tr=83.333p
.param hold=1u
.param t_open='25n+hold'

VDD vdd 0 'vdd'
VSS vss 0 0
VG gate 0 PWL(0 'vdd' 1n 'vdd' '1n+tr' 0 21n 0 '21n+tr' 'vdd' 24n 'vdd' '24n+tr' 0
+ 't_open' 0 't_open+tr' 'vdd' 't_open+2n' 'vdd' 't_open+2n+tr' 0)
VD d 0 PWL(0 0 22n 0 '22n+tr' 'vdd' 25n 'vdd' '25n+tr' 0 't_open+3n' 0 't_open+3n+tr' 'vdd')
XDUT d gate q vdd vss dimpl_lattdice_1
CQ q 0 10f

* The p nodes charge through a transistor in weak inversion and are pushed by clock edges
* through fF of overlap, so chgtol and reltol are tightened: with the defaults a 1 ns step
* misplaces them by up to 0.1 V. Gear integration, because the trapezoidal rule rings in
* the supply current at the 1 ns step, by 1 uA from one step to the next. On
* dimpl_lattdice_1 at typ, the first transient of this deck run with a 5 ps step and the
* default options gave the p levels within 0.5 mV and the current at the end of each hold
* within 1.2 % of these settings.
.options chgtol=1e-17 reltol=1e-4 method=gear

.control
set num_threads=1

* first transient, 1 us holds
tran 10p 2.028u 0 1n
let v = v(vdd)[0]
echo "vdd_v = $&v"
echo "hold_us = 1"
let half = 41.667e-12
let fails = 0

* bit 0 after the operating point, p1 and p3 at 1
let t_10 = 1e-9 + half + 10e-9
foreach p p1 p3
  let c = -1
  let a = -1
  meas tran c FIND v(xdut.{$p}) AT=1e-9
  meas tran a FIND v(xdut.{$p}) AT=$&t_10
  echo "long_{$p}_close_v = $&c"
  echo "long_{$p}_10ns_v = $&a"
  if c < 0 | a < 0
    let fails = fails + 1
  end
end

* Q while GATE opens at 21 ns on the stored 0, until D rises at 22 ns
let q_max = v
meas tran q_max MAX v(q) FROM=21e-9 TO=22e-9
let pct = 100 * q_max / v
echo "open_q_max_pct = $&pct"
if pct > 10
  let fails = fails + 1
end
set failed = "$&fails"

* the two holds, then the same 10 ms long. A vector belongs to the plot of the transient
* that was current when it was made, so the loops run on variables, and the fail count
* passes from one transient to the next in a variable.
foreach run 0 1
  if $run = 1
    * t_open = 10.01 ms - 2 ns - tr/2 puts the second close at 10.01 ms
    alterparam t_open = 10.009997958333m
    reset
    tran 1n 20.011m 0 10u
    echo "long_hold_us = 10000"
  end
  let v = v(vdd)[0]
  let vlo = 0.1 * v
  let vmid = 0.5 * v
  let vhi = 0.9 * v
  let fails = $failed
  foreach dv 1 0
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

    * instants: the close, 1 ns (long: 100 ns) and 10 ns after it, the end of the hold
    if $run = 0
      let c = 24e-9 + 41.667e-12 + (1 - $dv) * 1.003e-6
      let t = c - 41.667e-12
      set t_pre = "$&t"
      set t_close = "$&c"
      let t = c + 1e-9
      set t_after = "$&t"
      let t = c + 10e-9
      set t_10 = "$&t"
      let t = c + 1e-6
      set t_end = "$&t"
      let t = c + 1e-6 - 10e-9
      set t_last = "$&t"
    else
      if $dv = 1
        set t_close = 24.041667e-9
        set t_after = 124.041667e-9
        set t_half = 5e-3
        set t_end = 10e-3
      else
        set t_close = 10.01e-3
        set t_after = 10.0101e-3
        set t_half = 15.01e-3
        set t_end = 20.01e-3
      end
      set t_10 = $t_after
    end

    * p nodes at 1: just before the close, 10 ns after it, at the end, above vdd/2
    if $run = 0
      foreach p $p_high
        let c = -1
        let a = -1
        let z = -1
        meas tran c FIND v(xdut.{$p}) AT=$t_pre
        meas tran a FIND v(xdut.{$p}) AT=$t_10
        meas tran z FIND v(xdut.{$p}) AT=$t_end
        echo "{$b}_{$p}_close_v = $&c"
        echo "{$b}_{$p}_10ns_v = $&a"
        echo "{$b}_{$p}_end_v = $&z"
        if c < 0 | a < vmid | z < vmid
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
    end

    * retention: the first p node to cross vdd/2, a 1 falling or a 0 rising
    if $run = 1
      let first = -1
      foreach p $p_high
        let cross = -1
        meas tran cross WHEN v(xdut.{$p})=$&vmid FROM=$t_close TO=$t_end FALL=1
        if cross > 0
          let us = 1e6 * (cross - $t_close)
          echo "{$b}_{$p}_retention_us = $&us"
          if first < 0 | us < first
            let first = us
          end
        end
      end
      foreach p $p_low
        let cross = -1
        meas tran cross WHEN v(xdut.{$p})=$&vmid FROM=$t_close TO=$t_end RISE=1
        if cross > 0
          let us = 1e6 * (cross - $t_close)
          echo "{$b}_{$p}_retention_us = $&us"
          if first < 0 | us < first
            let first = us
          end
        end
      end
      if first < 0
        echo "{$b}_retention_over_us = 10000"
      else
        echo "{$b}_retention_us = $&first"
      end

      * every p node halfway and at the end
      foreach p $p_high $p_low
        let h = -1
        let z = -1
        meas tran h FIND v(xdut.{$p}) AT=$t_half
        meas tran z FIND v(xdut.{$p}) AT=$t_end
        echo "{$b}_{$p}_long_half_v = $&h"
        echo "{$b}_{$p}_long_end_v = $&z"
        if h = -1 | z = -1
          let fails = fails + 1
        end
      end
    end

    * the highest level of each x node at 0 in the hold
    foreach x $x_low
      let lo = -1
      meas tran lo MAX v(xdut.{$x}) FROM=$t_after TO=$t_end
      if $run = 0
        echo "{$b}_{$x}_low_v = $&lo"
      else
        echo "{$b}_{$x}_long_low_v = $&lo"
      end
      if lo < 0
        let fails = fails + 1
      end
    end

    * the stored bit 10 ns (long: 100 ns) after the close and at the end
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
    if $run = 0
      meas tran i_end AVG i(vdd) FROM=$t_last TO=$t_end
    else
      let i_half = 1
      meas tran i_half FIND i(vdd) AT=$t_half
      meas tran i_end FIND i(vdd) AT=$t_end
      let nh = -1e9 * i_half
      echo "{$b}_current_long_half_na = $&nh"
      if i_half > 0
        let fails = fails + 1
      end
    end
    if i_10 > 0 | i_end > 0
      let fails = fails + 1
    end
    let na = -1e9 * i_10
    let nz = -1e9 * i_end
    if $run = 0
      echo "{$b}_current_10ns_na = $&na"
      echo "{$b}_current_end_na = $&nz"
    else
      echo "{$b}_current_long_end_na = $&nz"
    end
  end
  set failed = "$&fails"
end

echo "fails = $failed"
quit
.endc
.end
