* floe-bridge amplitude search start
* The search starts where the settled runs at tt lay: 1.175, 1.237 and 1.241 times the target at 1.6, 2.0
* and 2.6 V peak (1.15 to 1.25 times it at the other corners), so that most runs take one or two passes,
* with the output precharged to 0.95 of the target. The including deck defines vdd, the target amplitude.
.param emf={vdd*(vdd < 2 ? 1.175+0.155*(vdd-1.6) : 1.237+0.0067*(vdd-2))}
.param vout_start={0.95*vdd}
