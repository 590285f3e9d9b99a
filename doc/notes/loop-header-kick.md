# Slow drift of the first loop runs at ff

The first loop run at ff, −40 °C, did not meet lock: its phase error drifted from −20 ps to −8 ps over the last 200 ns, and `vctrl` fell by 5 mV over 300 ns while the loop tracked an oscillator that kept speeding up.

The cause was the start of the run. The header filter's node was set to its settled value, but the ring's rails start at 0 V and charge in the first nanosecond, and the header's 700-fin gate coupled that step onto the filter node, 41 mV at ff. The filter then needs microseconds to lose it, so the header current crept up through the whole run. The same kick at tt and ss was smaller and hid inside the lock window.

The bench now measures the kick in a 1 ns run and starts the filter node below its settled value by that amount. The node then stays within 4 mV of its settled value from the first nanosecond, and the loop locks at ff, with a largest phase error of 2.1 ps over the lock window.
