* step pacing
* ngspice keeps one step limit for a whole run, so a deck that times an event
* and then waits would pay the event's limit through the wait. While enable is
* above level, eight idle capacitors driven by sines a sixteenth of a period
* apart hold the truncation error step near 0.58/omega, 1.8 ns at reltol 1e-4,
* trtol 40 and the default omega. Below it they rest at 0 V and leave the step
* to the circuit and the run's own limit. The 100 ohm resistors keep the
* trapezoidal rule from ringing on the capacitors as the sines switch, which
* let the step run past a period. With fewer phases the limit swung enough
* along a period to reject a third of the points.
.subckt pace enable omega=3.2e8 level=0.6
b0 source0 0 v = v(enable) > {level} ? sin({omega}*time + 0.000000) : 0
b1 source1 0 v = v(enable) > {level} ? sin({omega}*time + 0.392699) : 0
b2 source2 0 v = v(enable) > {level} ? sin({omega}*time + 0.785398) : 0
b3 source3 0 v = v(enable) > {level} ? sin({omega}*time + 1.178097) : 0
b4 source4 0 v = v(enable) > {level} ? sin({omega}*time + 1.570796) : 0
b5 source5 0 v = v(enable) > {level} ? sin({omega}*time + 1.963495) : 0
b6 source6 0 v = v(enable) > {level} ? sin({omega}*time + 2.356194) : 0
b7 source7 0 v = v(enable) > {level} ? sin({omega}*time + 2.748894) : 0
r0 source0 node0 100
r1 source1 node1 100
r2 source2 node2 100
r3 source3 node3 100
r4 source4 node4 100
r5 source5 node5 100
r6 source6 node6 100
r7 source7 node7 100
c0 node0 0 1p
c1 node1 0 1p
c2 node2 0 1p
c3 node3 0 1p
c4 node4 0 1p
c5 node5 0 1p
c6 node6 0 1p
c7 node7 0 1p
.ends
