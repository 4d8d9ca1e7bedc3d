# Noise contributors at 1 kHz

At 1 kHz the noise at vref comes almost entirely from flicker noise in the core's bipolars and from the OTA. In the OTA the nfet load (XMNA, XMNB) sets most of it, because the pair's source degeneration multiplies the load's noise by the ratio of the load's gm to the pair's, just as it does for the load's offset. The load change that cut the OTA's mismatch (four times the area and 50 kOhm under each device, with MNIN to match) cuts this noise as well. After the change Q1 in the core is the largest single contributor. The total at tt is 1198.9 nV/rtHz, down from 1876.0 nV/rtHz, and still well over the 250 nV/rtHz stretch row.

## Testbench

`benches/checks/noise_contributors.py` runs from the project root, outside CI. It takes the netlists from netlist/ or, given a git revision, reads that revision's netlist/ files with `git show` into `build/noise_contributors/<commit>/netlist/`. The deck includes the kit's tt files the way `benches/checks/startup_extremes.py` does (seed 1, no mismatch) and the six netlists, and then the body of benches/noise.sp from the working tree. Both runs below therefore use the same bench, including the nfet diode on iref, and differ only in their netlists.

After the bench's own analysis the deck adds a second one over a narrow band:

```
noise v(vref) vsupply lin 3 995 1005 1
print all > contributors.txt
```

The last argument asks ngspice for the per-device summary. The integrated plot of this analysis (noise4, because the bench's own analysis has made noise1 and noise2) then holds a vector for every device and for each of its noise sources, in volts over the band. Each is named `onoise_total` followed by the device's name, with a dot for MOS devices and an underscore for the rest (`onoise_total.m.xdut.xloops.xota.xmna.msky130_fd_pr__nfet_01v8_lvt`, `onoise_total_q.xdut.xloops.xcore.xq1.qsky130_fd_pr__pnp_05v5_w3p40l3p40`). We divide by the square root of the 10 Hz bandwidth to get the density at 1 kHz. The script takes only the device totals, so a MOS's `.id` and `.1overf` sources and a bipolar's `_ic`, `_ib` and `_1overf` are not counted twice.

The script exits with 1 when:

- ngspice fails,
- the operating point in oppoint.txt falls outside the windows that the noise bench's post applies (lemtrimref.measure.check_operating_point on vref, iref and na),
- a vector it needs is missing (`onoise_total`, the per-device totals, or `onoise_spectrum` in noise.txt),
- the devices' root sum of squares differs from `onoise_total` by more than 1 %, or
- the band's total differs by more than 1 % from the bench's own spectrum at 1 kHz.

It prints the total and the five largest devices with their flicker part and their share of the total power.

## Runs

Both runs were made on 2026-12-25 with ngspice 45 on one thread, with HEAD at f963bd6 and netlist/ unchanged from 0783056:

```
make noise-contributors
python3 benches/checks/noise_contributors.py 8ceba62
```

The first is `python3 benches/checks/noise_contributors.py` on the working tree. Both exited with 0, and in both the devices summed to the total within 0.1 nV/rtHz. On the same day `signoff sim signoff/lemtrimref.toml noise --corner tt --schematic` printed vref_1k_nv=1198.9 on the working tree, which agrees with the script's total.

### Working tree (load at w=12 l=20 over 50 kOhm)

Total: 1198.9 nV/rtHz over 392 devices.

| Rank | Device | Block | Noise (nV/rtHz) | Flicker part (nV/rtHz) | Share of power |
|---|---|---|---|---|---|
| 1 | XQ1 | bgr_core | 727.3 | 721.9 | 36.8 % |
| 2 | XMNB | ota | 482.7 | 226.0 | 16.2 % |
| 3 | XMNA | ota | 479.2 | 224.3 | 16.0 % |
| 4 | XMPA | ota | 243.4 | 84.5 | 4.1 % |
| 5 | XMPB | ota | 243.2 | 84.5 | 4.1 % |

### 8ceba62 (load at w=3 l=20, no source resistor)

Total: 1876.0 nV/rtHz over 362 devices.

| Rank | Device | Block | Noise (nV/rtHz) | Flicker part (nV/rtHz) | Share of power |
|---|---|---|---|---|---|
| 1 | XMNB | ota | 1136.6 | 917.4 | 36.7 % |
| 2 | XMNA | ota | 1127.2 | 909.8 | 36.1 % |
| 3 | XQ1 | bgr_core | 727.4 | 721.9 | 15.0 % |
| 4 | XMP2 | fvf_mirror | 234.0 | 107.7 | 1.6 % |
| 5 | XMPA | ota | 232.2 | 88.8 | 1.5 % |

The script prints ngspice's device names (for example `m.xdut.xloops.xota.xmnb.msky130_fd_pr__nfet_01v8_lvt`). The tables give the netlist instance instead.

## What moved

Each load device fell from about 1130 to about 480 nV/rtHz. Its flicker part fell by a factor of about 4 (914 to 225 nV/rtHz), a little more than four times the area and the 1 + gm RL of about 1.6 give together. Its channel noise (the `.id` source) fell from about 668 to 425 nV/rtHz, which is about the factor of 1.6 that the degeneration gives. The OTA as a whole fell from 1634.2 to 762.5 nV/rtHz.

Q1 did not move (727 nV/rtHz, nearly all flicker). It now leads the table, because the load has dropped below it. The eight Q2 devices rank seventh to fourteenth in both runs, at 173 nV/rtHz each on the working tree (171 on 8ceba62), and together they give 490 nV/rtHz, so the core's bipolars add up to about 877 nV/rtHz. The input pair rose slightly (232 to 243 nV/rtHz). The mirror stayed near 294 nV/rtHz, and XMP2 dropped out of the top five only because the pair moved up past it. Any further cut in the total has to come from the core's flicker noise as well as from the OTA.

Note that 8ceba62 differs from the working tree in more than the load. Commit 63fe559 in between also put the pair in source-tied wells, made the degeneration resistors 5.73 um wide, changed the compensation capacitor, split each R2 unit into three bars and gave RB and RX the core's width. The small changes in the pair and in Q2 may come from those.

## Resistor noise is missing

ngspice gives the res_xhigh_po body no thermal noise (see the design note "res_xhigh_po body in ngspice"), so the thermal noise of the resistors is missing from both tables. Only the contact heads of each resistor (about 26.5 Ohm each) appear, together with the bench's pin and supply resistors. All of them add up to 26.8 nV/rtHz on the working tree and 22.1 nV/rtHz on 8ceba62. The bodies that are left out include R1, the R2 string, the trim string, the OTA's degeneration and, on the working tree only, the 50 kOhm under each load device (XRLA, XRLB) and MNIN's 33 kOhm (XRLIN).

This matters more for the working tree. The thermal noise of a resistor under a degenerated device reaches the drain current with gm RL / gamma times the power of the device's own channel noise. With gm RL near 0.6 that is of the same order, so in silicon the load's non-flicker part can be noticeably higher than the 425 nV/rtHz in the table. The drop in the load's channel noise shown here therefore overstates what silicon will see, while the drop in its flicker noise stands.
