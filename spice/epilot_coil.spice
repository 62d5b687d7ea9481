* ----------------------------------------------------------------------------
* epilot_coil.spice    Lumped tank coil, 5 nH centre-tapped
* ----------------------------------------------------------------------------

* Two 2.5 nH halves, 3.2 ohm each, so Q is 12 at 2.44 GHz. The series
* resistance is held flat over temperature, as the coil is not drawn.
.subckt epilot_coil p n ct
lp    p     p_r   2.5n
rp    p_r   ct    3.2
ln    n     n_r   2.5n
rn    n_r   ct    3.2
.ends epilot_coil
