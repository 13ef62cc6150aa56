# Comparator decided wrong at +10 mV

Seen: in cmpdelay, gl_cmp decided DN at every cycle with INP 10 mV above INN.

Cause: the reference input INP, fed through 1 kohm, took a -65 mV kickback
spike, while INN (the trim tap) holds its kick on 1 pF of divider capacitance.
The two inputs were kicked unequally.

Fix: INP goes through a 60 kohm res_high_po and a 1 pF MIM to VLO inside
gl_cmp, a copy of the tap's impedance, so the kickback is common mode.  On a
slow ramp the offset fell from about 5 mV to 0.3 mV.
