# dowref: 10 uA bias-current reference without resistors, IHP SG13G2

dowref sources a bias current of about 10 uA into a load held between 0.4 and 0.7 V.
Two diode-connected npn13G2 at an emitter ratio of 8 set ΔVBE = VT·ln 8, and an NMOS
pair at a width ratio of 2 carries the same current at overdrives that differ by that
ΔVBE, so the current follows µn·Cox·VT² and no resistor sets it. A PMOS mirror,
held at equal source-drain voltages by a five-transistor error amplifier, closes the
loop; a start-up circuit, an output mirror with cascoded copies for IOUT and ATEST,
and level shifters from the digital rail complete the analog block. A test controller
on the digital rail, unlocked by a 16-bit key from the wafer tester, selects power-down,
the routing of a copy of IOUT to ATEST, and a forced-start check.

The technique is that of Falconi, D'Amico, Scotti and Trifiletti, "Low Voltage CMOS
Current and Voltage References without Resistors", sections II to IV, after Buck et al.,
"A CMOS bandgap reference without resistors" (IEEE JSSC, January 2002).

## Pins

| pin | direction | domain | description |
|---|---|---|---|
| AVDD | supply | analog | 1.14 to 1.32 V; every analog block |
| DVDD | supply | digital | 0, or 1.08 to 1.32 V; the controller and the level shifters' inputs; above or below AVDD, absent or late |
| VSS | ground | both | common ground |
| IOUT | output | analog | sourced bias current, 10 uA nominal, compliance 0.4 to 0.7 V |
| ATEST | output | analog | copy of IOUT in the route and forced-start modes, leakage only otherwise; 0.4 to 0.7 V |
| TCK | input | DVDD | tester clock, period 20 ns or longer |
| TDI | input | DVDD | tester data, sampled on the rising TCK |
| RST_N | input | DVDD | controller reset, active low, from the die's power-on reset |

## Operating conditions

| condition | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.14 | 1.2 | 1.32 | V |
| DVDD, when present | 1.08 | 1.2 | 1.32 | V |
| Junction temperature | -40 | 27 | 125 | C |
| IOUT and ATEST voltage | 0.4 | 0.55 | 0.7 | V |
| AVDD ramp to 1.14 V | 1 | | 100 | us |
| TCK period | 20 | | | ns |

The sign-off corners are tt (1.2 V, 27 C), ss_cold (1.14 V, -40 C, high-VBE bipolars),
ss_hot (1.14 V, 125 C, low-VBE bipolars) and ff_hot (1.32 V, 125 C), each with DVDD set
against AVDD; `make corners` adds fifteen crossed corners (doc/corners.md).

## Characteristics

Every figure names its source: "extraction" is the whole circuit in ngspice with the drawn
core (the npn13G2 array, the NMOS pair, the PMOS mirror and C_PG) extracted by Magic and
the other blocks as schematics with an estimated wiring capacitance; "model" is the
real-number model in Icarus; a schematic figure says so. IOUT is measured into 0.55 V.

<!-- characteristics: begin -->
<!-- characteristics: end -->

Recorded, not gated: the crossed corners (`make corners`, doc/corners.md) and the
mismatch samples at every corner with the split by block (`make mc`, doc/mc.md).

## Modes and the key

TDI is shifted in on each rising TCK, most significant bit first. A mode loads when the
eighteen bits received since the last load or reset are the key followed by two mode
bits; a load clears the received bits. Any other sequence leaves the mode as it stands.
RST_N low sets normal mode at once; after it rises, the first two rising TCK are not
received, so a key starts on the third.

| field | bits | value |
|---|---|---|
| key | 16 | 0xD07E (1101 0000 0111 1110) |
| mode | 2 | see below |

| mode | name | pd | tsel | fs | IOUT | ATEST | AVDD current |
|---|---|---|---|---|---|---|---|
| 00 | normal (after reset) | 0 | 0 | 0 | on | off | quiescent |
| 01 | power-down | 1 | 0 | 0 | off | off | leakage (IDDQ) |
| 10 | route | 0 | 1 | 0 | on | copy of IOUT | quiescent |
| 11 | forced-start check | 0 | 1 | 1 | off, the loop held dead | off (routed, nothing to copy) | not specified |

While DVDD is absent or low, the analog block stays in normal mode whatever the
controller holds (DVDD sense trips, schematic: rising 0.71 to 0.93 V, falling 0.36 to
0.65 V). Mode 11 holds the loop dead for as long as it
stands; the next load (10) releases it, and IOUT and ATEST return within 20 us, which
the tester reads on ATEST.

## Real-number model

model/dowref_rnm.sv, SystemVerilog with real-valued ports (avdd, temp_c in; iout,
iatest, iavdd out; pd, tsel, fs from the controller):

    IOUT(T, AVDD) = [I300·(T / 300.15 K)^ALPHA − IFALL·e^((T − 300.15 K) / TFALL)] · (1 + GAMMA·(AVDD − 1.2 V))

zero in power-down (iavdd is then IPD) and while fs stands; after the latest of AVDD
passing 1.14 V, the release of pd and the release of fs it follows a second-order step
with a dead time, its peak over final and natural frequency taken from the transistors'
start of that kind; iatest = R_TEST·IOUT when routed. Outside -40 to 125 C or 1.14 to
1.32 V it prints that it extrapolates; below 1.14 V it holds IOUT at zero.

The model bench (benches/model.py, sign-off row model_match) takes the parameters at each
corner from block runs of the core, bias, amplifier and start-up with a probe mirror unit
on PG, never from the output block, and multiplies by the output block's drawn ratio
(1.0). It then compares the model with the whole circuit's delivered IOUT at 0 and 85 C,
at 1.14, 1.26 and 1.32 V, and 20 us after one restart from power-down and one from the
forced start. A slip in the output copies therefore shows as a model error (fault C2).
The defaults in the model are the fit at tt. `make model` runs the DVFS supply sequences
on the model (doc/dvfs.md, Figure 5).

## Figures

1. IOUT against temperature at the four corners, 1.14 and 1.32 V, core extracted:
   [doc/figures/1_iout_temperature.png](figures/1_iout_temperature.png) (`make plots`,
   flow/plots.py).
2. Start-up and the restarts from power-down and the forced start, transistors and
   model, tt and ss_hot: [doc/figures/2_start_restart.png](figures/2_start_restart.png)
   (`make plots`).
3. Loop gain and phase, broken at PG, four corners:
   [doc/figures/3_loop_gain.png](figures/3_loop_gain.png) (`make plots`).
4. The drawn core: [doc/dowref_core_layout.png](dowref_core_layout.png) (`make layout`,
   layout/dowref_core.py).
5. IOUT through DVFS supply steps and droops, on the model:
   [doc/figures/5_dvfs.png](figures/5_dvfs.png) (`make model`, model/dvfs.py).

Each figure's title names the commit it was made at.
