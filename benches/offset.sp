* offset: each comparator's trip point against its threshold, with mismatch (signoff draws it)
* The whole discriminator (both comparators clocked at 200 MHz) is driven as in the channel: the
* signal and both thresholds from the gain stage's output impedance: a follower, 0.7 kOhm, with ~40 fF per node
* (the follower's source and the CMFB sense; estimate), common mode vcm = 0.9 V,
* VTH1 and VTH2 from the trim table (spice/trim.spice). The clock comes through a kit buffer with 60 ps edges.
* The trip point is found by bisection on the signal differential vd: each step re-runs three
* clock cycles from the operating point (alterparam + reset; the mismatch draw is kept) and reads
* c1 just before the third falling edge. 12 steps over vt1 +- 20 mV: resolution 0.01 mV.
* offset_mv = trip point - VTH1 (comparator 1), offset2_mv = trip point - VTH2 (comparator 2), signed,
* in mV; a search whose ends do not bracket the trip point prints no figure.
.include spice/trim.spice
* thresholds from the trim table of this corner's process
.param vcm=0.9 vt1={trim_vth1} vt2={trim_vth2} vd={trim_vth1}
vdd vdd 0 {vdd}
vck ck0 0 pulse(0 {vdd} 2n 60p 60p 2.44n 5n)
xck ck0 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
vsp sp 0 {vcm+vd/2}
vsn sn 0 {vcm-vd/2}
rsp sp inp 0.7k
rsn sn inn 0.7k
cgp inp 0 40f
cgn inn 0 40f
v1p t1p 0 {vcm+vt1/2}
v1n t1n 0 {vcm-vt1/2}
v2p t2p 0 {vcm+vt2/2}
v2n t2n 0 {vcm-vt2/2}
r1p t1p vth1p 0.7k
r1n t1n vth1n 0.7k
r2p t2p vth2p 0.7k
r2n t2n vth2n 0.7k
c1p vth1p 0 40f
c1n vth1n 0 40f
c2p vth2p 0 40f
c2n vth2n 0 40f
xd clk inp inn vth1p vth1n vth2p vth2n hit c1 c2 vdd 0 discriminator
cl1 c1 0 5f
cl2 c2 0 5f
clh hit 0 5f
.save v(c1) v(c2) v(vdd) v(vth1p) v(vth1n) v(vth2p) v(vth2n)
.control
* each comparator in turn: its threshold as its pins see it, then a bisection over it +- 20 mV
foreach n 1 2
  set thp = vth1p
  set thn = vth1n
  set cq = c1
  if $n = 2
    set thp = vth2p
    set thn = vth2n
    set cq = c2
  end
  tran 5p 1n 0 20p
  meas tran tp find v($thp) at=1n
  meas tran tn find v($thn) at=1n
  let vth = tp - tn
  let vlo = vth - 0.02
  let vhi = vth + 0.02
  set vth = $&vth
  set lo = $&vlo
  set hi = $&vhi
  destroy all
* the ends must bracket the trip point: c low at lo, high at hi
  alterparam vd = $lo
  reset
  tran 5p 14.5n 0 20p
  meas tran qlo find v($cq) at=14.3n
  meas tran vh find v(vdd) at=14.3n
  set blo = 0
  if qlo < vh/2
    set blo = 1
  end
  destroy all
  alterparam vd = $hi
  reset
  tran 5p 14.5n 0 20p
  meas tran qhi find v($cq) at=14.3n
  meas tran vh find v(vdd) at=14.3n
  set bhi = 0
  if qhi > vh/2
    set bhi = 1
  end
  destroy all
  set k = 0
  while $k < 12
    let mid = ($lo + $hi)/2
    set mid = $&mid
    alterparam vd = $mid
    reset
    tran 5p 14.5n 0 20p
    meas tran qm find v($cq) at=14.3n
    meas tran vh find v(vdd) at=14.3n
    if qm > vh/2
      set hi = $mid
    else
      set lo = $mid
    end
    let kk = $k + 1
    set k = $&kk
    destroy all
  end
  let trip = ($lo + $hi)/2
  let tripmv = 1000*trip
  let off = 1000*(trip - $vth)
  echo "comparator $n: search ends bracket the trip point: $blo $bhi"
  if $blo = 1
    if $bhi = 1
      if $n = 1
        echo "trip_mv = $&tripmv"
        echo "offset_mv = $&off"
      else
        echo "trip2_mv = $&tripmv"
        echo "offset2_mv = $&off"
      end
    end
  end
end
.endc
.end
