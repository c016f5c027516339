* ---------------------------------------------------------------------------
* el_coil.spice   lumped centre-tapped tank coil, 2 nH differential
* ---------------------------------------------------------------------------

.subckt el_coil tank_p tank_n ct

* two coupled halves, 0.667 nH x 2 x (1 + k) = 2.0 nH differential
l_half_p tank_p tap_p 0.6667n
l_half_n tap_n  tank_n 0.6667n
k_halves l_half_p l_half_n 0.5

* series loss for Q = 12 at 2.4 GHz (2.51 ohm differential)
r_half_p tap_p ct     1.2566
r_half_n ct    tap_n  1.2566

.ends el_coil
