# glass-ladder real-number model

The model (`model/gl_model.sv`) is real-number SystemVerilog run in Verilator,
with the controller's RTL (`rtl/gl_ctrl.sv`) inside it unchanged.  It carries
the records that are too long for the transistors: efficiency over load mixes
and the load-step histograms.  Every parameter is measured at the chosen
corner by the model bench (`benches/model.py`) from block simulations of the
same netlist that the sign-off simulates; none is typed in.

## 1. Equations

The input VIN is the corner's supply.  The nodes VL and VH float on the three
layer capacitors C1, C2 and C3 (the host's 1 nF each), so a charge q drawn
from layer k's upper rail into its lower rail moves the nodes by

    [C1 + C2, -C2; -C2, C2 + C3] [dVL; dVH] = [dqL; dqH]

with dqL = -q (k = 1), dqH = -q and dqL = +q (k = 2), dqH = +q (k = 3).  The
input delivers the charge of layer 3 and what C3 gives back as VH moves
(Q_in += q3 - C3 dVH).  Each layer's load and its constant control current
are drawn this way every 0.1 ns.

Each of the four units has four flying capacitors (a0-a1, a1-a2, b0-b1,
b1-b2).  In phase P (unit state high) column A sits on layers 1 and 2 and
column B on layers 2 and 3; phase Q swaps them.  When a unit's new phase
closes, each capacitor settles the share alpha of its error to the layer it
now spans, in one update:

    dq = alpha C_fly (V_k - v_c),   v_c += dq / C_fly,   layer k gives dq

and the toggle draws q_unit,k from each layer k (drivers, bottom plates,
shifter edges and phase generator).  A capacitor that alternates between two
layers a full period of 20 ns moves alpha / (2 - alpha) C_fly dV a period,
so four units toggling every cycle give G = 8 C_fly alpha / (2 - alpha) /
20 ns and V1 = VIN/3 - 5/9 I / G with 1 mA on layer 1 (the test
`tests/test_model.py` holds the model to both).

Each comparator compares its layer with its threshold at the rising clock
edge (the compensated tap follows the layer without lag) and its decision
reaches the controller t_cmp,k later.  The controller takes it at the next
rising edge as in the macro (as long as t_cmp,k stays under a cycle), and a
unit's new phase closes t_switch after its state edge.  The controller logic draws i_logic_idle plus the share of
i_logic_full - i_logic_idle that the units' toggles in the cycle take.

## 2. Parameters

The model bench measures the parameters listed below at the corner, in its
own run folder (`params.txt`).

| parameter | meaning | simulation |
|---|---|---|
| c_fly | flying capacitor | AC of gl_flycap (the kit's MIM at the corner) |
| alpha | share of its error one connection settles | one unit with its real drive chain (`benches/unit_stage.inc`), layers held: layer 1's current with layers 2 and 3 80 mV above it, less its current with equal layers |
| q_unit1..3 | charge one toggle draws from each layer | the same unit toggling every cycle at equal layers, less its idle current |
| t_switch_ns | clock edge to the new phase's switches on (0.3 V overdrive) | the same unit run |
| v_th1..3 | each rail's threshold at code 8 | string, comparator and down shifter of each rail (the trim bench's deck), bisection to 0.3 mV |
| t_cmp1..3_ns | CLK rise to CMPk at the logic, 10 mV below the threshold | the same deck |
| i_bias1..3 | each layer's string, comparator and shifters, and four unit stages at rest | the same deck and the unit's idle run |
| i_logic_idle, i_logic_full | controller and clock buffers: EN low, and every unit toggling | the synthesised gl_ctrl with its clock buffers, which drive gl_ctrl, layer 1's comparator and the two clock shifters as in the macro; gl_phase loads on ST |
| c_layer1..3 | layer capacitors | read from the host (`benches/macro_dut.inc`) |

Where the measured transfer exceeds what C_fly can carry fully settled (the
swinging nodes' own capacitance moves charge too), the bench takes alpha = 1
and adds that capacitance to c_fly.  In the design this does not happen
(alpha is 0.94 to 0.95); under the planted fault `flycap_multiplier_dropped`
it does.

## 3. Agreement with the transistors

The model bench runs the model and the transistors on the load1 stimulus
(1 mA on layer 1 from charged layers) and compares layer 1's minimum.  The
transistor run is 0.6 us long.  At the 24 crossings of the sweep on commit
6f23eb7, the minimum over the first 0.6 us of the 1.2 us runs lay within
1.5 mV of the minimum over 1.2 us, so 0.6 us holds it and keeps the bench
within about 10 min a corner on one core.

The table below gives the figures of the model bench in `.ci/run` on commit
6307b4d (the same as `signoff sim signoff/glass_ladder.toml model --corner C`
gave on the model's first commit); the last column is the transistors'
efficiency with 1 mA on layer 1 over 3 us (load1 in the same run).  In that
run the transistors' 0.6 us minimum lay within 1.4 mV of the load1 bench's
3 us minimum at every corner.

| corner | model (V) | transistors (V) | difference (mV) | G (mS) | E_unit (pJ) | efficiency, model (%) | two layers, model, worst pair (%) | efficiency, transistors (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 1.3935 | 1.3965 | -2.9 | 9.28 | 3.15 | 56.0 | 74.4 | 57.2 |
| ss_cold | 1.3719 | 1.3786 | -6.7 | 9.69 | 2.84 | 50.0 | 67.2 | 51.2 |
| ss_hot | 1.3614 | 1.3675 | -6.1 | 8.06 | 2.91 | 48.9 | 66.3 | 49.3 |
| ff_cold | 1.3873 | 1.3909 | -3.6 | 10.63 | 3.37 | 61.3 | 77.6 | 61.3 |
| ff_hot | 1.3831 | 1.3836 | -0.5 | 8.49 | 3.49 | 56.6 | 75.0 | 57.3 |

The model's floor lies 0.5 to 6.7 mV below the transistors' at every corner
(the row allows 20 mV), lowest where the loop saturates at 4.3 V.  Its
efficiency lies within 1.3 points of the transistors'.

## 4. Records

`make model-records` runs the model bench at tt and ss_cold and then, on
the parameters that it measured, the efficiency of every mix of 0 to 1 mA a
layer in quarter steps (3 us each, the second half measured) and 1 ms of
random load steps (each layer 0 to 1 mA in 0.1 mA steps, held 20 to 2000
ns, seed 2026), whose cycle minima give the histogram.  The tables are
`doc/model/efficiency.csv` and `doc/model/histogram.csv`; the datasheet
draws them.

## 5. Limits

Each capacitor is updated on its own, so the model moves the lower pair's
charge between layers 1 and 2 only.  In the transistors the middle
half-bridge of each column carries both capacitors' currents and couples
them: in the unit run at tt with layers 2 and 3 80 mV above layer 1, layer
1 received 185.6 uA, of which layer 2 gave 166.9 uA and layer 3 26.7 uA
(less a few uA of its own control current at the higher voltage).  alpha is
fitted on layer 1's side, so layer 1 gets the right charge, while the model
takes the rest from layer 2.  Over 0.6 us of load1, cycle by cycle against
the `load1.dat` of the same model bench runs at tt and ss_cold, the model's
layer 2 sits up to 12 mV below the transistors' and its layer 3 up to 10 mV
above; layer 1's cycle minima lie within 11 mV of the transistors' (the two
limit cycles are not in step at tt) and its ripple over 0.3 to 0.6 us
within 2.4 mV (18.4 against 19.0 mV at tt, 2.9 against 5.3 mV at ss_cold).

The model has no switch dead time of its own (the dead time is inside
t_switch), no comparator metastability (a decision at any overdrive takes
t_cmp), and no kickback or tap lag.  The input is ideal (the host's 0.5 ohm
source drops about 0.2 mV).  The flying capacitors hold between connections,
so a unit that does not toggle keeps the charge of its last connection.
