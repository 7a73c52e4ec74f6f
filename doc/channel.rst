..
   ==============================================================================
   channel.rst              Package channel model datasheet
   ==============================================================================

Channel
=======

1. Model
--------

The channel is a coupled differential RLGC ladder of 50 mm of fine-line
build-up trace on an organic package substrate. It is a bench model of the
package, not part of the IP, so it is built from ideal R, L, C and K elements.
The subcircuit ``channel`` (ports ``inp inn outp outn ref``, with ``ref`` the
ground return) is written to ``channel/channel.sp`` by ``channel/rlgc.py``.
The netlist must not be edited by hand.

The pair is cut into 50 sections of 1 mm. Each side of a section holds the DC
resistance, the external inductance coupled to the other side by a K element,
and four parallel R-L blocks in series that add the skin-effect resistance.
Each node holds the capacitance to the return, three series R-C branches that
give the dielectric loss, and the mutual capacitance to the other side. The
end nodes carry half of a section's shunt elements, so the ladder is
symmetric. The mutual capacitance is lossless because it is only 4% of the
total capacitance.

The skin blocks are fitted to R(f) = sqrt(Rdc^2 + (k Rs)^2 f), where Rs is the
skin resistance of a smooth 5 um by 3 um copper strip with current on its
whole perimeter. The factor k covers current crowding towards the return plane
and surface roughness. It is the one value fitted to the loss target, by
bisection on the ladder's own response, and comes out at 2.23. Current on the
lower face alone would give 3.2.

2. Per-unit-length parameters
-----------------------------

The generator uses the following values. Impedances and delay are given at
1 GHz, where the dielectric branches are counted into the capacitance.

============================== ============ ==========
Parameter                      Value        Unit
============================== ============ ==========
Length                         50           mm
Trace width, thickness         5, 3         um
DC resistance                  1.147        ohm/mm
Resistance at 1 GHz            1.65         ohm/mm
Self inductance (high f)       0.325        nH/mm
Internal inductance (low f)    0.249        nH/mm
Inductive coupling             0.05
Self capacitance               0.130        pF/mm
Mutual capacitance             0.0052       pF/mm
Loss tangent at 1 GHz          0.0245
Single-ended impedance         50.0         ohm
Odd-mode impedance             47.8         ohm
Even-mode impedance            52.3         ohm
Odd-mode delay (high f)        6.46         ps/mm
============================== ============ ==========

The internal inductance is the sum of the skin blocks' inductors. It raises the
delay and the impedance below a few hundred megahertz, where the line is
dominated by its resistance.

3. Insertion loss
-----------------

The differential insertion loss is Sdd21 with 100 ohm differential ports
(50 ohm per side), pads excluded. The testbench ``benches/channel.sp`` drives
the pair with +0.5 V and -0.5 V AC sources through 50 ohm, loads each output
with 50 ohm to the return, and prints ``loss_db`` as -20 log10 of twice the
differential output. The sign-off row ``channel_loss`` requires 6.0 dB to
6.5 dB at 1 GHz.

The table gives the loss from an AC run of ``channel/channel.sp`` from 0 to
20 GHz in 20 MHz steps (``kazel.channel.sweep``). The model has no process
corner. The 1 GHz value agrees with ``signoff sim signoff/kazel.toml channel
--corner typical``, which printed 6.200 dB.

============ ==========
Frequency    Loss (dB)
============ ==========
DC           3.94
0.5 GHz      4.89
1 GHz        6.20
2 GHz        8.21
5 GHz        12.58
10 GHz       18.69
20 GHz       29.61
============ ==========

.. figure:: figures/channel_loss.png

   Differential insertion loss from the AC run of ``kazel.channel.sweep``.

Note that most of the loss at 1 GHz is the DC resistance of 57.3 ohm per side,
which alone costs 3.94 dB between 50 ohm ports.

4. Delay and step response
--------------------------

The group delay from the phase slope of Sdd21 is 362 ps between 0.2 GHz and
2 GHz and 339 ps between 1 GHz and 5 GHz (same AC run). The lossless odd-mode
delay is 323 ps.

The netlist is checked in the time domain by a transient run of the same
ports driven by a 1 V differential step with a 50 ps linear rise
(``kazel.channel.transient``). Its far-end response is compared with the step
response computed from the inverse FFT of the Sdd21 sweep, with the ramp's
spectrum applied and the negative-time half of the record cleared. The two
agree within 0.11% of the final value, which is 0.318 V. The test requires
agreement within 3%. The 50% point of the far-end step is reached 400 ps after
the start of the ramp.
