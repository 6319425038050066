# cbpf datasheet (preliminary)

cbpf is a third-order complex bandpass filter centred at +2 MHz for the I/Q outputs of
a low-IF receiver, in SKY130 at 1.8 V. It passes the wanted channel with 0.75 MHz of
3 dB half-bandwidth and rejects the image at -2 MHz. The figures below come from
transistor-level simulation in the sign-off run of signoff/cbpf.toml (.ci/run), with
the first pole section extracted from its layout (capacitance only) and every other
block from its schematic with estimated wire loads.

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.7 to 1.9 V |
| temperature | -40 to 85 C |
| input common mode | v(vcm), from the vcm pin (1.03 V at tt, code 8, `make gmcode`) |
| input level | up to 200 mV peak differential envelope, from 1 kOhm |
| output load | 1 pF a pin |
| trim | 4 bits, code chosen at 27 C and 1.8 V, then held |

## Characteristics

Process corners as signed off: tt (27 C, 1.8 V), ss (-40 C, 1.7 V, high R and C) and
ff (85 C, 1.9 V, low R and C), each at its searched trim code (8, 14 and 2).

| parameter | tt | ss | ff | limit |
|---|---|---|---|---|
| image rejection at -2 MHz, worst of 10 mismatch samples | 40.95 dB | 40.61 dB | 41.27 dB | >= 30 dB |
| centre frequency error before trim | -1.77 % | -21.29 % | +22.93 % | +-30 % |
| centre frequency error after trim, 27 C | -1.77 % | -0.59 % | +0.44 % | +-2.5 % |
| centre frequency error, code held, worst of -40/85 C and 1.7/1.9 V | -4.37 % | -4.42 % | -1.84 % | +-7 % |
| gain variation 1.5 to 2.5 MHz | 0.587 dB | | | <= 1 dB (tt) |
| passband gain at 2 MHz | -1.10 dB | -1.14 dB | -1.10 dB | |
| in-band IM3, two tones of 100 mV peak differential | -26.9 dBc | -23.5 dBc | -29.4 dBc | <= -30 dBc (missed) |
| in-band IM3 at ss, 85 C, 1.7 V | | -32.5 dBc | | <= -30 dBc |
| input noise per pin, 1.5 to 2.5 MHz, ss at 85 C | | 135.4 uVrms | | <= 120 uVrms (missed) |
| channel (wanted over image) from the supply ramp | 44.2 dB | 47.0 dB | 41.2 dB | >= 30 dB |
| test-mode reading (tone off over on) | 44.1 dB | | | >= 30 dB (tt) |
| CMFB phase margin, worst node, codes 0 and 15 | 60.6 deg | 58.8 deg | 60.9 deg | >= 55 deg |
| output buffer phase margin, 1 pF | 67.3 deg | 67.5 deg | 66.8 deg | >= 55 deg |
| bias start-up, worst scenario | 2.9 us | 5.2 us | 1.9 us | <= 20 us |
| supply power at the searched code | 2.15 mW | 1.82 mW | 2.40 mW | <= 2.4 mW (tt) |

The power at ss and ff is printed by the chan bench and judged at tt only. The
crossings of the specification's ranges that these corners do not reach, and the runs
that the design review asked for, are in doc/corners.md. Two crossings of passives
against transistors miss the centre-frequency rows and are listed in signoff/pending.

## Trim

Each code step raises the tail current by 7.6 % and the centre frequency by 3.7 to
3.9 % at tt. Code 0 gives the lowest frequency and code 8 is the reset code. The Gm
span from code 0 to 15 is 1.746. Every cell size follows the same law (`make gmcode`):

![Gm per unit against code at tt](img/gmcode_tt.png)

## Response

![Quadrature response at tt](img/ac_tt.png)

## Layout of the first pole section

![pole1 layout](img/pole1_layout.png)
