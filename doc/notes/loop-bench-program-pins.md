# Loop bench set the wrong N

The first loop deck wired the program pins from a list of bits in the wrong order, so the divider was set to P = 3 and S = 1 instead of P = 6 and S = 2. The bench now derives each pin from the values of P and S, bit by bit, and the run's division ratio is checked as exactly 26 over the lock window.
