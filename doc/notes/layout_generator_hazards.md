# Layout generator hazards

Four faults met while drawing the core, the OTA and the mirror with Magic's device generators.

## A reused instance name replaces the device

`magic::gencell sky130::DEVICE NAME ...` with a NAME already placed replaces the earlier instance without a message. In the first OTA script four dummy pfets shared a name, so only one was left, and LVS still matched because shorted dummies are dropped. Every instance in the scripts now has its own name, made from its device and position.

## Finger width moves the model bin

The OTA load (w=12 in the schematic) is drawn as two fingers of w=6, which fall in another model bin than one w=12 device and than MNIN (w=18). At tt and 1 uA one w=12 diode reads 523.1 mV and two w=6 in parallel 526.5 mV. The 3.4 mV between the load's and MNIN's diode voltages needs about 34 uV at the OTA's input at its 40 dB of gain, about 0.3 mV at vref before trim, so the common-centroid load was kept. Drawing MNIN as three w=6 fingers would remove it.

## Minimum-width switches crowd their own vias

The power-down switches of the OTA and the mirror and the OTA's preset switch are 0.42 or 1 um wide and 0.5 um long. On the first build of each script the via dropped on a gate contact, or on the short drain strip of the 0.42 um device, sat closer than 0.14 um in metal1 to the neighbouring source strip or gate via, and both DRC decks flagged it. The mirror's script now places each gate via 0.25 um right of and 0.1 um below its gate contact, and the OTA reaches the short strip next to its ring, each with a comment in the script. Both blocks then passed DRC and LVS at four corners (signoff runs of their configurations with the layout scripts of commit d782220).

## The shortest res_xhigh_po bar breaks Magic's width rule

The generator's lmin for res_xhigh_po_5p73 is 0.5, and Magic extracts a bar as its drawn body plus 0.16 (`l=l+0.16` in the kit's extract rules), so l = 0.5 is drawn as a body 0.34 um long between the two contact heads. Magic's full rules check `width uhrpoly 350` in every direction, so each such body is one marker of 'uhrpoly resistor width < 0.35um (P+ poly.1a)'; the KLayout deck passes it. The core's 32 tap bars at l = 0.5 (thirty and two dummies) gave 33 markers (one bar's comes in two pieces) and nothing else. No shape gives both: a body of 0.35 or more extracts as l = 0.51 or more, 2 % over the schematic's 0.5 against LVS's 1 %, and the b string's bars are compared one by one because every joint is a port. l = 0.505 comes out as 0.51, since the body is centred on the 0.005 um grid. The fix is l = 0.51 in the schematic and in layout/bgr_core.tcl (`tap_length`), which the design now uses. A scratch copy with both at 0.51 passed DRC, LVS, the balance row at four corners and the fault check, with balance currents within 0.1 nA of those at 0.5.
