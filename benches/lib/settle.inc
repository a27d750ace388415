* settled operating point of the ac benches, placed before the bench's own control section
.control
set num_threads=1

* settling transient
* VIN ramps up in 2 us and EN rises at 5 us, as on a board, and every node's voltage at 99.9 us
* becomes a nodeset of the operating point below. The maximum step and the current tolerance are those
* of reg; 10 pA is small against the EN_LV delay latch's currents of 2 nA and more, and the reloaded
* circuit keeps 1 pA. At fast the step fell to nothing on VREF as the latch tripped; VREF hangs on
* 10 kohm, where a current error of 0.1 nA is already the default voltage tolerance of 1 uV, and with
* 10 uV the run went through. 10 uV is held only here, the operating point below has 1 uV.
option abstol=1e-11
option vntol=1e-5
stop when time = 99.9u
tran 20n 100u uic
wrnodev settled.ns
resume

* drift over the last 20 us, two halves
let vout_early = 1e30
let vout_late = 1e30
let gate_early = 1e30
let gate_late = 1e30
meas tran vout_early avg v(vout) from=80u to=90u
meas tran vout_late avg v(vout) from=90u to=100u
meas tran gate_early avg v(xdut.gate) from=80u to=90u
meas tran gate_late avg v(xdut.gate) from=90u to=100u
let vout_settled_v = vout_late
let gate_settled_v = gate_late
let drift = 1e30
let finish = time[length(time) - 1]
if (finish > 99.99u) & (vout_early < 1e29) & (vout_late > 0.5) & (vout_late < 1e29) & (gate_early < 1e29) & (gate_late < 1e29)
  let drift = abs(vout_late - vout_early) * 1e3
  if abs(gate_late - gate_early) * 1e3 > drift
    let drift = abs(gate_late - gate_early) * 1e3
  end
  let settled_drift_mv = drift
  print vout_settled_v gate_settled_v settled_drift_mv
else
  echo settle: the settling transient was not measured
end

* the same circuit reloaded with those nodesets, so that the operating point converges by newton
* iteration into the running state instead of the zero state of the bias core and latches.
* 0.1 pS from every node to ground (0.12 pA at 1.2 V) gives the nodes that only leakage holds in dc a
* defined voltage: without it newton iteration diverged from nodes that the transient leaves far from
* their dc values (at fast the enable delay's ramp 3 V, the disarmed comparators' supplies 0.6 V).
* It stays out of the transient, where it made the time step fall to nothing on VREF as the EN_LV
* latch tripped (at maximum steps of 200 ns down to 20 ns, one load or corner or another).
* The shunt stays through the bench's own analyses; their figures equal those of the earlier transient
* operating points (design notes).
* The quotes keep the temperature's dollar sign, which an included line would otherwise lose as a comment.
listing r > settled_circuit.sp
shell sed -i -e s/^.ic/.nodeset/ settled.ns
echo "* reckon-rail at its settled operating point" > settled_deck.sp
echo ".temp $temp" >> settled_deck.sp
echo .option rshunt=1e13 >> settled_deck.sp
echo .include settled.ns >> settled_deck.sp
echo .include settled_circuit.sp >> settled_deck.sp
echo .end >> settled_deck.sp
source settled_deck.sp

* the shunt can itself stop newton iteration from the nodesets (at fast and 1 mA), so a point that does
* not regulate is sought once more without it; the rows on op_settled_mv hold either point to the transient
op
if abs(v(vout) - 1.2) > 0.06
  echo settle: operating point with the shunt not regulating and sought again without it
  echo "* reckon-rail at its settled operating point, without the shunt" > settled_deck_plain.sp
  echo ".temp $temp" >> settled_deck_plain.sp
  echo .include settled.ns >> settled_deck_plain.sp
  echo .include settled_circuit.sp >> settled_deck_plain.sp
  echo .end >> settled_deck_plain.sp
  source settled_deck_plain.sp
  op
end
let vout_op_v = v(vout)
let gate_op_v = v(xdut.gate)
print vout_op_v gate_op_v
if abs(v(vout) - 1.2) > 0.06
  echo settle: the operating point is not regulating
  quit 1
end

* operating point against the settled transient, only once the transient has settled within 0.1 mV
let difference = abs(vout_op_v - tran1.vout_settled_v) * 1e3
if abs(gate_op_v - tran1.gate_settled_v) * 1e3 > difference
  let difference = abs(gate_op_v - tran1.gate_settled_v) * 1e3
end
if tran1.drift < 0.1
  let op_settled_mv = difference
  print op_settled_mv
else
  echo settle: the transient had not settled, so the operating point is not compared
end
.endc
