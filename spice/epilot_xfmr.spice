* ----------------------------------------------------------------------------
* epilot_xfmr.spice    Lumped 1:2 input transformer, centre-tapped
* ----------------------------------------------------------------------------

* Primary 20 nH and secondary 80 nH, k = 0.8, winding Q of 10 at 814 MHz.
* The secondary is two halves about its centre tap, coupled at 0.95 to each
* other. With about 60 fF of gate capacitance across it the secondary
* resonates near 2 GHz, far enough above the band for a flat gate drive.
.subckt epilot_xfmr refp refn gp gn ct
lpri   refp   pri_r   20n
rpri   pri_r  refn    10.2
lsecp  gp     secp_r  20.5n
rsecp  secp_r ct      20.5
lsecn  ct     secn_r  20.5n
rsecn  secn_r gn      20.5
kps    lpri   lsecp   0.8
kpn    lpri   lsecn   0.8
kss    lsecp  lsecn   0.95
.ends epilot_xfmr
