Photodiode junction model
=========================

The first pixel3t had the kit's dantenna n+ diode (0.78 um by 0.78 um) on the
photodiode node. Its area model has a soft breakdown (bv 11.64 V with nbv
48.9), which at 2.7 to 3.3 V of reverse bias gives about 0.2 nA. On 10 fF that
discharges the photodiode by 20 mV/us, so the dark row read 2.30 V and the
mid-scale row 1.04 V instead of 2.45 V and 1.51 V (read at tt, schematic). In
forward bias the diode's transit time also stopped the eclipse bench with
'timestep too small'.

The pixel cell now holds only its three transistors, and the photodiode is
modelled in the testbenches as a current and 10 fF. In the eclipse bench the
light current fades as the node comes within 0.5 V of forward bias, which is
where the junction would take it.
