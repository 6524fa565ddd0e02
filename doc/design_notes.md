# Design notes

Each entry is a design failure met while building the first cut, with its cause and the fix. Figures name the run that gave them. Unless a note says otherwise, they are schematic figures at the typical corner, from `signoff sim signoff/lna.toml BENCH --corner tt`, or from the exploration decks that were run by hand and are not kept.

## Core and bias

### The 50 ohm port drew the CG bias current
The first AC deck tied the 50 ohm source straight to rfin, so 4 mA of the CG current flowed through the port to ground at DC and both loads left triode. The cause is that rfin sits at the CG source voltage (0.35 V). Every bench now feeds rfin through an off-chip 1 nF DC block. Its 0.4 ohm at 400 MHz does not move S11, and it charges in about 100 ns at power-up.

### Loads sized with ideal biases left triode
The first sizes put M3 and M4 in saturation (gm/gds of 1.5 to 3) as soon as their gates were driven from a fixed voltage. The gain peaked at 28 dB and S11 rose above -6 dB. A load's gm/gds in triode is close to Vsd/(Vov - Vsd), so it must be set by a replica that tracks Vov, not by width alone. The loads are now driven from a triode replica (one finger of M3 under a PMOS level shift), which holds gm/gds near 0.5.

### Triode load noise is three times its channel conductance
The first cut gave NF 7.09 dB (noise bench) against the specification's 4.5 dB. The noise bench's per-device shares showed M3 and M4 at 54 % of the output noise. A lone PMOS at the load's bias (Vsd 0.22 V, 2.2 mA) was simulated by hand with .noise: its drain noise was 4kT times 21.7 mS, with gds at 6.9 mS. PSP gives the short triode device about 3 gds of thermal noise, where the plan's budget assumed 1 to 1.5 gds. Because gain and noise both scale as Vsd over Vov, and k at most 0.5 fixes Vov at three times Vsd inside a 1.2 V supply, the load noise cannot fall much without a larger supply or current. Three attempts are recorded in the noise_figure row of signoff/pending.

### The CS replica ran 20 % hot
I(M2) came out at 3.73 mA against 3.1 mA. The cause is channel-length modulation: the replica diode sits at Vds = Vgs (0.5 V), the core device at 0.85 V. The replica feed was reduced, and L2 is 0.15 um with 90 fingers so that gds2 stays near a sixth of gds4. The replica error still moves with the corner, which is one source of the systematic offset that the trim removes.

### The load replica sink left saturation
With an L = 2 um mirror the sink under vb_load (0.13 V to 0.18 V) was in triode, so the replica carried less than its share and gm/gds of the loads rose to 0.84. The NMOS mirrors now run near weak inversion (35 um per 50 uA at L = 1 um), so the sink needs under 0.1 V. At ss_cold (1.08 V) vb_load still reaches 0.06 V and k rises to about 0.8, which is the root of the slow-corner failures below.

### The feed of the CG gate was in triode
The op bench gave Vsd - Vsdsat of -11 mV for the long PMOS that feeds vb_cg. The PMOS mirror was at 50 uA in 20 um by 2 um. It now uses L = 1 um at twice the width, which gives +61 mV at tt.

### Power-up started a relaxation oscillation
The first op transient took 4 min 50 s, because both outputs swung rail to rail at about 25 MHz after the supply ramp and never stopped. The two triode loads, coupled through Cc3 and Cc4, form an astable multivibrator. The small-signal loop gain was only 0.11 (loop bench), but when one output rises by its own Vsd and that step reaches the other load's gate, that load cannot carry its current once gm/gds is above about 0.4, its output collapses, and the swing regenerates. Hand analysis gives the condition Vov > 3.4 Vsd. Three changes were made:
- gm/gds of the loads held near 0.48 by a smaller level-shift device (3.8 um);
- vb_load decoupled to vss instead of vdd, so the loads start fully on and the ramp reaches the outputs as common mode;
- the op bench started from the same transient.

At tt the start-up now shows a few cycles that die out within 0.8 us (startup bench PNG), and the op transient takes 10 s. At ss_cold and ss_hot the oscillation is still sustained in a 1 us ramp test, because k reaches 0.8 there. This is open for the corner work, and the affected rows are in signoff/pending.

### Capacitive attenuation of the coupling cut the bandwidth
A 1 pF capacitor from each load gate to vdd halves the coupled step and would allow a larger gm/gds. The series pair of Cc and that capacitor put 0.5 pF on each output, and the bandwidth fell to 1.0 GHz. It was removed.

### Loads at L = 0.3 um
Longer loads cut their flicker share at 900 MHz and gave NF 6.1 to 6.6 dB, but the larger gate capacitance seen through the coupling capacitors took the bandwidth down to 0.93 to 1.5 GHz. The loads stay at 0.13 um.

## Budgets that the first cut moved
The plan's budgets were checked against the circuit. Where the circuit disagrees, it is followed.

| Item | Plan | First cut (tt, schematic) | Reason |
|---|---|---|---|
| I1, I2 | 2.0 mA, 3.0 mA | 2.6 mA, 4.0 mA | gain at k under 0.5 needs the higher gm |
| gm1 + gmb1, gm2 | 26 mS, 39 mS | 35 mS, 53 mS | as above |
| CG sink | MOS or rppd | rppd, 148 ohm | F - 1 share 0.33 against 0.7 for a MOS sink at 0.38 V |
| Gain at tt | 20 to 22 dB | 16.9 dB (ac) | k at most 0.5 and a 1.2 V supply limit Vsd to 0.22 V |
| Noise factor F - 1 at tt | 1.05 | 3.7 (NF 6.7 dB) | triode load noise near 3 gds |
| Trim unit | from the DC resistance | 10.7 uA, 2.0 mV a step, 63 mV span | op bench, codes 00000 and 11111 |
| Power | 6.6 mW | 8.4 mW (sim bench) | higher core currents |

## Calibration logic

### One search for each ngspice process
Icarus runs once per process. After `alterparam` and `reset` ngspice reports that the VVP simulation has already run, and the logic outputs stay at 0. Every deck that holds cal_logic therefore runs one transient, and the logic test runs one ngspice process per target code.

### d_cosim output delay
With `delay=10p` on the d_cosim model, Icarus reported an output scheduled with an impossible delay at 10 ps. The delay is 100 ps, which stands for a clock-to-output time. The bridges use 10 ps (ADC) and 20 ps edges (DAC), set explicitly.

### Wait before the first decision
With eight wait cycles and rst_n released as vdd passes 1.08 V, the first strobe came 0.68 us after the release, inside the 1000 ns that the startup_settle row allows for bias settling. At tt the search still ended on the same code (startup bench with an 8-cycle build, run once by hand, code 11, 0.69 mV after trim), because the core had settled in 0.58 us. The logic now waits 24 cycles, so the search takes 46 cycles from release against 48, and the startup bench releases rst_n at 1.08 V. The project row first_strobe_after_settle holds the first strobe at least 1000 ns after the ramp.

## Benches

### Tone measurement needs fine steps in the burst only
A global maximum step fine enough for a 900 MHz tone (under 55 ps) would make the whole start-up record slow. The decks place breakpoints every 46.3 ps during the burst alone, with a pulse source that drives only a resistor, and a 2 ns maximum step elsewhere. The startup run takes about 2 min at tt and the sim run about 4 min.
