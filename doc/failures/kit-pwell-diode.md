# Deep n-well p-well diode makes current out of nothing

Seen: the four-unit conductance bench printed an efficiency of 500 % at ss_hot,
a one-unit energy bench showed 150-550 uW of rail power with the switches idle,
and a floating 1 nF node with two diodes drifted 28 mV in 1 us.  A one-diode
deck (`sky130_fd_pr__model__parasitic__diode_pw2dn`, area 112, anode at 1.5 V,
cathode at 3.0 V, tt) shows 30.5 uA in the anode source and 1.5 pA in the
cathode source: Kirchhoff's current law does not close.

Cause: the kit's diode card has `rs = 900e-12` per unit area, so a diode of
about 100 um2 has a series resistance of a few picohm.  The round-off of the
node voltages across it is read as tens of microamps wherever the anode is
away from ground.  The substrate diode (`diode_ps2dn`, anode on the substrate
at ground) does not show it.

Fix: in every leaf cell the p-well to deep n-well junction is a plain capacitor
of its junction value at the layer voltage (0.25 fF/um2 and 0.27 fF/um from the
kit's card), with the reason written beside it.  The substrate diode stays the
kit's.  The reverse leakage that the capacitor leaves out is in the picoamps.
