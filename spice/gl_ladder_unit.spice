* ============================================================================
* gl_ladder_unit.spice  one 3:1 ladder unit, two columns
* ============================================================================

.subckt gl_ladder_unit VIN VH VL VSS P1 Q1 P2 Q2 P3 Q3

* column A: (0, VL, VH) in phase P, (VL, VH, VIN) in phase Q
xa0 P1 Q1 a0 VL  VSS VSS gl_hb
xa1 P2 Q2 a1 VH  VL  VSS gl_hb
xa2 P3 Q3 a2 VIN VH  VSS gl_hb

* column B: phases swapped at the instance
xb0 Q1 P1 b0 VL  VSS VSS gl_hb
xb1 Q2 P2 b1 VH  VL  VSS gl_hb
xb2 Q3 P3 b2 VIN VH  VSS gl_hb

* flying capacitors
* Every node swings one layer, so the bottom plate (BOT) goes on the upper
* node: its charge loss then loads layers 2 and 3 instead of layer 1.
xca0 a0 a1 VSS gl_flycap
xca1 a1 a2 VSS gl_flycap
xcb0 b0 b1 VSS gl_flycap
xcb1 b1 b2 VSS gl_flycap

.ends gl_ladder_unit
