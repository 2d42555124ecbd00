* The comparators' decision lag on the channel's own pulse: the front end (front_circuit.sp) with the
* discriminator clocked as at the clk pin, and one event whose start is bisected until comparator 1,
* at the stored VTH1, just decides high at one rising edge. The bench then finds, on front.sp's event
* with the clock held low, when vd crosses VTH1 plus comparator 1's offset; the edge less that crossing
* is the lag, the time before the edge at which the comparator reads vd.
.include front_circuit.sp

* clk pin: 5 ns period, 100 ps edges, rising edges half-way up at 2.05 + 5k ns (benches/rig.inc)
Vclk clk 0 pulse(0 {vdd} 2n 100p 100p 2.4n 5n)

.save v(c1)
.control
* the judged edge is the seventh, at 32.05 ns; c1 is read at 34.4 ns, before the clock falls
let t_edge = 32.05e-9
echo "lag_edge = $&t_edge"
* the ends of the search: an event 0.2 ns before the edge has not reached VTH1 there (c1 low), one
* 4.5 ns before it has (c1 high)
let t_late = t_edge - 0.2e-9
let t_early = t_edge - 4.5e-9
set late = $&t_late
set early = $&t_early
alterparam t_event = $late
reset
tran 10p 34.45n
meas tran q_late find v(c1) at=34.4n
let b_late = q_late lt 0.8
set bracket_late = $&b_late
destroy all
alterparam t_event = $early
reset
tran 10p 34.45n
meas tran q_early find v(c1) at=34.4n
let b_early = q_early gt 0.9
set bracket_early = $&b_early
destroy all
* vectors go with the plot that destroy removes, so the ends are held as variables
echo "lag_bracket = $bracket_late $bracket_early"
* 10 halvings of 4.3 ns: 4 ps
set k = 0
while $k < 10
  let t_mid = ($late + $early)/2
  set mid = $&t_mid
  alterparam t_event = $mid
  reset
  tran 10p 34.45n
  meas tran q_mid find v(c1) at=34.4n
  if q_mid gt 0.85
    set early = $mid
  else
    set late = $mid
  end
  destroy all
  let k_next = $k + 1
  set k = $&k_next
end
let t_flip = ($late + $early)/2
echo "lag_flip = $&t_flip"
.endc
.end
