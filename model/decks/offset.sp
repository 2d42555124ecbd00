* The comparators' trip points on the nominal die (mismatch off), driven as in benches/offset.sp.
* The clock comes straight from a source with 60 ps edges, because a command bench gets no kit cells;
* the extraction holds the discriminator's own clock buffers. 10 bisection steps over +-20 mV give
* 0.04 mV.
.param vcm=0.9 vt1={trim_vth1} vt2={trim_vth2} vd={trim_vth1}
vdd vdd 0 {vdd}
vck clk 0 pulse(0 {vdd} 2n 60p 60p 2.44n 5n)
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
  while $k < 10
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
  let off = 1000*(($lo + $hi)/2 - $vth)
  echo "bracket$n = $blo $bhi"
  echo "offset$n = $&off"
end
.endc
.end
