* ==============================================================================
* pad.sp                   Output pad with ESD diodes
* ==============================================================================

.subckt pad pad core vdd vss
xdp vdd pad vss diodevdd_2kv                  $ 2 kV HBM to vdd, 26 fF at VDD/2
xdn vdd pad vss diodevss_2kv                  $ 2 kV HBM to vss, 26 fF at VDD/2
xcm pad vss cparasitic c=153f                 $ pad metal, brings the cell to 205 fF

* The driver joins the pad by top metal without a secondary ESD resistor.
* Every driver drain already sits behind an rppd leg resistor, and any series
* resistance here would add to the 50 ohm side outside calibration.
xrs pad core Rparasitic r=0.05                $ strap, 20 um wide and 50 um long
.ends pad
