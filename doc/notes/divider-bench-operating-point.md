# Divider bench lost its operating point at ss, -40 C

At ss, -40 C, 9.6 GHz the first run stopped before the transient.
Gmin and source stepping failed, and the transient operating point ended with the time step too small.
The divider's bistable nodes (the SCL latches and the static flip-flops' keepers) give the solver many solutions at once.

The bench now starts each transient from zero with `uic`.
Reset is low at time zero, so the counters start cleared, and the initial conditions on q1_p and q2_p start the prescaler away from its symmetric point.
With `uic` the same run counts every N at 9.6 GHz.
