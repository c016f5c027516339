* ---------------------------------------------------------------------------
* kick.inc   standard start-up kick on the tank
* ---------------------------------------------------------------------------

* 0.15 fC moved across the tank 0.5 ns after the 2 ns enable edge. It gives
* 55 uV (band 0) to under 90 uV (band 7 at ff_cold) of differential step,
* within the 100 uV allowed. Include it at top level or inside a subcircuit
* that has tank_p and tank_n.
i_kick tank_p tank_n pwl(0 0 2.5n 0 2.51n 15u 2.52n 0)
