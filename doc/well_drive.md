# Well drive

The well drive (tileclock_bias, inside the ring core) holds the loads' n-well VNW below VDD and the main pairs' p-well VPW above VSS while the ring runs, and puts both wells on their rails in sleep. It replaces a generator that held each well with tens to hundreds of nanoamperes, so that current injected into the substrate by the rest of the chip no longer moves the forward bias.

The n-well is held by a wide diode-connected pfet of the loads' type with its body on the well (xclampn, 600 um at L 0.15 um), carrying the current of an nfet sink whose gate is RING_EN (xsinkn). Its bias is the diode's voltage at that current density, so it follows the loads' threshold over the corners as the former clamp did, and its standing current answers a pulse at once with no loop to settle.

The p-well level comes from the former generator's replica loop, which runs at 60 to 190 nA in sleep as well. It integrates on the level node (xholdlevel) and senses the set well, a follower of the level (xshift) that is also the body of the replica. A flipped voltage follower (xfollower, 164 times the set follower's width) copies the level onto the drive node pwd, and a current mirror of gain 10 (xloop, xshunt) lets the shunt sink up to 180 uA at ss_cold. The drive node carries a 32 by 32 um MIM capacitor, which sets the follower's dominant pole. A level clamp holds the set well near 0.57 V at ss_cold, where the loop asks for more bias.

| Port | Direction | Description |
|---|---|---|
| VNW | output | the ring's n-well |
| VPW | output | the ring's p-well over deep n-well |
| RING_EN | input | high runs the drive, low puts both wells on their rails |
| VDD, VSS | supply | |

## Sleep and wake

In sleep the forward bias is removed: xrestn ties VNW to VDD and xrestp ties VPW to VSS, and the sink, the follower and its feed are off. Holding the bias instead would need the drive's standing current, 62 to 178 uA over the corners, against the 2 uA sleep row, and a weaker hold would leave forward-biased junctions unguarded in sleep. Only the p-well set loop stays on, at 0.18 to 0.86 uA with the held ring's own leakage, so the p-well level is already set at wake.

The drive node keeps the set well's value through sleep (xpreset) while the ring's p-well sits on VSS, so the follower's gate charge does not change at wake. When RING_EN rises, xjoin joins the drive node to the ring's p-well, which moves it by about a tenth, and the follower and xrestore restore it. The n-well sink pulls the n-well down from VDD until the clamp takes its current. Both wells are within 10 mV of their running values 9.1 ns after ring_en at ss_cold and 2.4 to 4.9 ns after it at the other corners, with no overshoot past 0.61 V.

After power-up the set loop charges the level node at its own nanoamperes. The set well and the level settle within 10 mV 42 us after VDD good at tt and 35 us at ss_cold (15 us at ff_cold, under 2 us at the hot corners), so EN should rise no sooner than 45 us after VDD good. The wells themselves stay on their rails until the first wake.

## Characteristics

All figures below are on the schematic ring (ip/, `--schematic`); doc/layout.md (Well drive on the extraction) compares some of them with the drawn ring. Each comes from `signoff sim signoff/tileclock.toml BENCH --corner CORNER --schematic` with the bench named in the table. The ring runs in band 0 at VC 0.8 V in benches inject and wellbias.

| Figure | Bench | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| VDD - VNW, running (V) | wellbias | | 0.453 | 0.602 | 0.278 | 0.553 | 0.215 |
| VPW, running (V) | wellbias | | 0.114 | 0.582 | 0.000 | 0.295 | 0.000 |
| n-well shift for 20 uA out of the well (mV) | inject | at most 30 | 11.7 | 9.8 | 25.7 | 5.2 | 15.9 |
| p-well shift for 20 uA into the well (mV) | inject | at most 30 | 6.3 | 5.8 | 10.9 | 3.8 | 6.9 |
| largest bias after 1 pC into either well (V) | inject | at most 0.65 | 0.494 | 0.642 | 0.355 | 0.573 | 0.269 |
| largest bias during 10 pC (V) | inject | reported | 0.896 | 0.983 | 0.774 | 0.957 | 0.774 |
| change 1 us after 10 pC (mV) | inject | at most 10 | 2.6 | 3.3 | 0.06 | 3.6 | 0.01 |
| ring stopped after 10 pC | inject | 0 | 0 | 0 | 0 | 0 | 0 |
| largest bias in sleep with 20 uA into either well (V) | inject | at most 0.1 | 0.035 | 0.046 | 0.044 | 0.028 | 0.027 |
| largest bias, held and through a wake (V) | wellbias | at most 0.65 | 0.455 | 0.605 | 0.280 | 0.555 | 0.216 |
| both wells within 10 mV after ring_en (ns) | wellbias | | 4.9 | 9.1 | 4.9 | 2.6 | 2.4 |
| drive current with the ring running (uA) | wellbias | | 106 | 80 | 62 | 178 | 123 |
| ring core current with the ring held (uA) | wellbias | | 0.49 | 0.27 | 0.18 | 0.86 | 0.76 |
| phase margin of the p-well follower (deg) | biasloop | at least 45 | 79.3 | 50.8 | 180 | 77.9 | 180 |
| phase margin of the p-well level loop (deg) | biasloop | at least 45 | 180 | 180 | 180 | 180 | 180 |
| largest bias through the supply ramp, ring released (V) | startup | at most 0.65 | 0.453 | 0.603 | 0.278 | 0.553 | 0.214 |
| start-up from the supply ramp (ns) | startup | at most 100 | 13.7 | 36.7 | 22.0 | 7.8 | 7.3 |
| set loop settled after VDD good (us) | startup | | 42.2 | 35.3 | 1.5 | 15.3 | 0.9 |

A margin of 180 deg means that the loop gain stays under 0 dB at every frequency: the level loop everywhere, since the p-well is set by the balance of the source chain against the mirror, and the follower at the hot corners, where the p-well rests on VSS through the shunt in its linear region. Bench biasloop opens each loop at a gate in a copy of ip/tileclock_bias.spice and takes the loop gain from a voltage and a current injection there.

At typical the drive draws 106 uA, about 0.19 mW, which adds to the 2.62 mW of the power row; 67 uA of it is the n-well sink, sized for ss_hot and ss_cold. Held at ff_hot, the ring core draws 0.76 uA against 1.07 uA with the former generator in the same bench, since only the p-well set loop runs in sleep.

Over the 20 fixed-seed mismatch samples (`signoff sim signoff/tileclock.toml wellbias --corner ss_cold --schematic --samples 20`, and the same at tt):

| Corner | VDD - VNW, running (V) | VPW, running (V) | Largest bias, held and through a wake (V) |
|---|---|---|---|
| ss_cold | 0.602 to 0.603 | 0.566 to 0.598 | 0.604 to 0.618 |
| tt | 0.452 to 0.454 | 0.001 to 0.306 | 0.454 to 0.456 |

## Band coverage

The drive moves the running profile away from the former one: VDD - VNW is 16 mV lower at ss_cold, where a 1 pC pulse needs the headroom (doc/failures/drive-nwell-pulse-ss-cold.md), 17 mV lower at tt, 7 mV lower at ff_cold, 25 mV higher at ss_hot and 37 mV lower at ff_hot, because the clamp no longer shares its current with the ring's junctions. VPW is within 4 mV of the former profile at tt, ss_cold and ff_cold, and rests on VSS at the hot corners, 22 and 14 mV under the former values. On a copy of the extracted ring with both wells held by sources, band 0 at VC 0.2 V at ss_cold runs at 307.15 MHz with 0.618 V on the n-well and 0.578 V on the p-well; 10 mV of n-well bias there is worth 1.9 MHz (0.62%) and 10 mV of p-well bias 1.3 MHz (0.42%).

The trim search, `signoff sim` of bench trim at each corner with a copy of build/pex/tileclock_ring.spice in place of the extraction, in which the former generator's devices, capacitors and wiring to its own nodes are replaced by ip/tileclock_bias.spice (a scratch netlist outside the repository):

| Corner | Chosen band | f_low (MHz) | f_high (MHz) | Margin (%) | Margin, each varactor with its own junction (%) |
|---|---|---|---|---|---|
| tt | 1 | 176.90 | 317.67 | 8.05 | 10.05 |
| ss_cold | 0 | 151.86 | 304.18 | 3.46 | 5.94 |
| ss_hot | 0 | 147.19 | 308.30 | 4.86 | 7.99 |
| ff_cold | 3 | 201.62 | 308.40 | 4.90 | 6.05 |
| ff_hot | 3 | 209.76 | 309.14 | 3.78 | 3.01 |

The last column gives each of the six varactors the schematic's junction (2.16 um2, 15.46 um) in place of the 30.8 um2 and 217.7 um that the current extraction puts on s1n alone; it is an estimate of the corrected extraction, not that extraction. The copy keeps Magic's coupling of the removed bypass capacitors to the wells, which does not bear on frequency.

## For the layout

The drive adds two isolated p-wells over deep n-well to the ring's own: the set well (pwset), which holds xshift, xreplican and xmirror, and the drive node (pwd), which holds xfollower and xrestore. xreplicap needs an n-well of its own on repa, xclampn sits in the ring's n-well, and the other devices sit in the substrate or in n-well on VDD. The n-well's bypass capacitors (24 by 24 and 12 by 12 um) go; the p-well's 24 by 24 and 12 by 12 um give way to 32 by 32 um on pwd and 24 by 24 um on the level node. The two large devices are xclampn (120 fingers of 5 um) and xfollower (162 fingers of 0.42 um at L 0.5 um).

## Limits of this version

- The figures above are on the schematic. On the drawn and extracted ring the p-well runs 14 mV lower at ss_cold (doc/failures/follower-fingers-pwell-ss-cold.md), and the follower loop's phase margin at ss_cold, with the drawn fold node put into a copy of the drive, is 42.7 deg (doc/failures/drawn-follower-fold-margin.md).
- At tt the p-well spreads from 0.001 to 0.306 V over the 20 samples, because the level loop's gain there is under one. The n-well decides the forward-bias rows at tt and stays within 2 mV.
- The p-well rests on VSS at ss_hot and ff_hot, against 22 and 14 mV with the former generator.
- The parasitic pnp and npn of the forward-biased wells are not in the benches; the figures above are the MOS models' junctions alone.
- The settling figure of the specification (bench macro) was not run with the drive, since the macro bench holds the drawn ring.
