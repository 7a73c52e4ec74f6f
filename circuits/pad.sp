* ==============================================================================
* pad.sp                   Output pad with ESD diodes
* ==============================================================================

.subckt pad pad core vdd vss
xdp vdd pad vss diodevdd_2kv                  $ 2 kV HBM to vdd, 26 fF at VDD/2
xdn vdd pad vss diodevss_2kv                  $ 2 kV HBM to vss, 26 fF at VDD/2
xcm pad vss cparasitic c=146f                 $ pad metal, brings the cell to 205 fF by simulation

* The driver joins the pad through a short wide strap and no secondary ESD
* resistor, because every driver drain already sits behind an rppd leg. The
* calibration pad has the same strap, so its 0.3 ohm is calibrated out.
xrs pad core vss rsil w=40u l=0.5u b=0          $ strap, 0.3 ohm
.ends pad
