# Divider bench counted the period that follows reset

At tt, 6.5 GHz, N = 15 failed in the first full ladder run although the divider counted 15 in every later period.
The first interval between div edges after reset was 14 input cycles.

Reset leaves the swallow counter with mc high, so the prescaler cycle in which div first rises divides by 4.
With P = S = 3 that cycle divides by 5 in steady state, so the first interval follows the reset state and not the pins.

The bench now skips that interval and checks the three periods after it.
The same run also showed that an edge count taken as mean times length came out just under 5.
The counts are now rounded before they are compared.
