# bandgap_vco datasheet

Written by `python3 -m latwick.characterisation.datasheet` from run A1 of the guide "CI run time and budget", a fresh-clone `.ci/run` of the commit "Hold a Verilog-A model of the block against the extracted block, fitted by least squares at five points", pinned to two processors, with signoff 1.6c, whose verdict was `SIGNOFF PASS`. Do not edit. Every figure is the block's after extraction with wire resistance. Except in the rows `vref_drift_resistor_tc` and `freq_drift_resistor_tc`, the poly resistors' temperature coefficients are left out, as ngspice drops them, so the figures away from 27 C are not those of silicon.

## Function

The block is a bandgap reference whose output VREF, about 1.0 V, drives a current-starved five-stage ring VCO. Its clock times a wake-up receiver's listening window at about 200 kHz, and holds its frequency over temperature, supply and the noise of logic on a shared rail. It is always on and has no enable.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | 1.8 V, 1.71 to 1.89 V |
| VSS | ground | substrate and ground |
| VREF | analog output | about 1.0 V, for gate loads only |
| CLK | digital output | full-swing clock, buffered for a logic load of 50 fF |

## Operating conditions

| Condition | Range |
|---|---|
| Supply | 1.71 to 1.89 V |
| Temperature | -25 to 80 C |
| Process corners | tt; ss with resistors and capacitors high; ff with both low |

## Figures

Each row gives the worst figure over its corners and points, where it falls, and the worst at each corner. A stretch row gates nothing.

| Row | Limit | Worst | Where | tt | ss | ff | Verdict |
|---|---|---|---|---|---|---|---|
| `vref_drift` | at most 1 % | 0.2095 | ss | 0.201 | 0.2095 | 0.1959 | met |
| `vref_sigma` | at most 0.01 | 0.006951 | ss, sigma/mean of 40 samples | 0.006728 | 0.006951 | 0.006495 | met |
| `vref_psrr_10k` | at least 40 dB | 46.9 | ss temp=80 | 47.95 | 46.9 | 49.09 | met |
| `vref_psrr_1m` | at least 20 dB | 27.07 | ff temp=80 | 28.98 | 29.68 | 27.07 | met, stretch |
| `freq_drift` | at most 8 % | 2.125 | ff | 1.393 | 0.6908 | 2.125 | met |
| `freq_supply` | at most 2 % | 1.009 | ff temp=80 | 0.9308 | 0.9228 | 1.009 | met |
| `period_jitter` | at most 1000 ppm | 986.9 | tt | 986.9 |  |  | met, stretch |
| `supply_current` | at most 20 uA | 7.066 | ff temp=80 vdd=1.89 | 5.898 | 5.051 | 7.066 | met |
| `startup_slow` | at most 1000 us | 0 | tt temp=-25 | 0 | 0 | 0 | met |
| `startup_fast` | at most 1000 us | 17.69 | tt temp=-25 | 17.69 | 17.18 | 13.13 | met |
| `rail_vref_error` | at most 1 % | 0.2094 | ss | 0.2009 | 0.2094 | 0.199 | met |
| `rail_freq_error` | at most 8 % | 2.011 | ff | 1.37 | 0.7055 | 2.011 | met |
| `rail_freq_shift` | at most 2 % | 0.02383 | tt | 0.02383 | 0.01888 | 0.007847 | met |
| `rail_current` | at most 20 uA | 6.98 | ff | 5.837 | 4.989 | 6.98 | met |
| `model_vref` | at most 2 % | 0.01025 | ss | 0.004198 | 0.01025 | 0.004784 | met |
| `model_freq` | at most 2 % | 0.2486 | ff | 0.1991 | 0.1618 | 0.2486 | met |
| `vref_drift_resistor_tc` | at most 1 % | 0.3265 | tt | 0.3265 | 0.3254 | 0.3259 | met |
| `freq_drift_resistor_tc` | at most 8 % | 1.353 | ff | 0.5417 | 0.6765 | 1.353 | met |
| `area` | at most 30000 um2 | 28510 | the bounding box of bandgap_vco |  |  |  | met, stretch |
| `vref_psrr_ac_10k` | at least 40 dB | 43.67 | ss temp=80 | 44.77 | 43.67 | 46.03 | met |
| `vref_psrr_ac_1m` | at least 20 dB | 26.99 | ff temp=80 | 28.45 | 29.74 | 26.99 | met |
| `ring_frequency` | at least 196 kHz and at most 204 kHz | 199.5 | tt | 199.5 |  |  | met, stretch |

## VREF and frequency over temperature

![VREF over temperature](./datasheet_vref.png)

![Frequency over temperature](./datasheet_frequency.png)

## Supply rejection

![Supply rejection](./datasheet_rejection.png)

| Corner | Temperature | 10 kHz, ring running | 1 MHz, ring running | 10 kHz, AC | 1 MHz, AC |
|---|---|---|---|---|---|
| tt | -25 C | 50.73 dB | 30.32 dB | 46.95 dB | 30.46 dB |
| tt | 27 C | 49.09 dB | 30.29 dB | 45.64 dB | 29.39 dB |
| tt | 80 C | 47.95 dB | 28.98 dB | 44.77 dB | 28.45 dB |
| ss | -25 C | 49.44 dB | 31.9 dB | 46.03 dB | 31.92 dB |
| ss | 27 C | 48.19 dB | 30.75 dB | 44.63 dB | 30.79 dB |
| ss | 80 C | 46.9 dB | 29.68 dB | 43.67 dB | 29.74 dB |
| ff | -25 C | 51.69 dB | 28.99 dB | 48.05 dB | 28.78 dB |
| ff | 27 C | 50.46 dB | 27.97 dB | 46.87 dB | 27.82 dB |
| ff | 80 C | 49.09 dB | 27.07 dB | 46.03 dB | 26.99 dB |

## Start-up

![Start-up](./datasheet_startup.png)

The plot shows VREF and CLK at tt and 27 C after a supply ramp of 1 us.

## Studies

These run outside CI, and their guides under `doc/` give each figure with the run behind it.

| Study | Guide |
|---|---|
| Corner crossings, loop stability and a supply dip | "Corner crossings, loop stability and a supply dip" |
| Period jitter from device noise over repeated draws | "Period jitter from device noise" |
| VREF spread over 300 samples | "Supply rejection with the ring running and the spread over 300 samples" |
| The block beside the counting wake-up timer | "Shared-rail bench" |
| The Verilog-A model beside the block | "Behavioural model" |
