# Layout generator hazards

Three faults met while drawing the core, the OTA and the mirror with Magic's device generators.

## A reused instance name replaces the device

`magic::gencell sky130::DEVICE NAME ...` with a NAME already placed replaces the earlier instance without a message. In the first OTA script four dummy pfets shared a name, so only one was left, and LVS still matched because shorted dummies are dropped. Every instance in the scripts now has its own name, made from its device and position.

## Finger width moves the model bin

The OTA load (w=12 in the schematic) is drawn as two fingers of w=6, which fall in another model bin than one w=12 device and than MNIN (w=18). At tt and 1 uA one w=12 diode reads 523.1 mV and two w=6 in parallel 526.5 mV. The 3.4 mV between the load's and MNIN's diode voltages needs about 34 uV at the OTA's input at its 40 dB of gain, about 0.3 mV at vref before trim, so the common-centroid load was kept. Drawing MNIN as three w=6 fingers would remove it.

## Minimum-width switches crowd their own vias

The power-down switches of the OTA and the mirror and the OTA's preset switch are 0.42 or 1 um wide and 0.5 um long. On the first build of each script the via dropped on a gate contact, or on the short drain strip of the 0.42 um device, sat closer than 0.14 um in metal1 to the neighbouring source strip or gate via, and both DRC decks flagged it. The mirror's script now places each gate via 0.25 um right of and 0.1 um below its gate contact, and the OTA reaches the short strip next to its ring, each with a comment in the script. Both blocks then passed DRC and LVS at four corners (signoff runs of their configurations with the layout scripts of commit d782220).
