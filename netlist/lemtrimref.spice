* lemtrimref top level
* The wires between blocks are estimates, about 0.1 fF per um of metal 1 to 2
* from the floorplan's net lengths, because the top level is not drawn. Wires
* inside bgr_core, ota and fvf_mirror come from their extraction.

* every loop brought out: OTA output and MNIN gate, and each gain stage of the mirror and the gate it drives
.subckt lemtrimref_loops vdd vss vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0
+ ctlo ctl ino ing c1o c1g c2o c2g cvo cvg cio cig

Xcore na nb sa sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 vss bgr_core
Xota vdd vss y sap sbp ctlo start enb ota
Xmirror vdd vss ctl y na nb top iref ino ing c1o c1g c2o c2g cvo cvg cio cig enx enb fvf_mirror
Xstartup vdd vss na y ctlo start en enx enb startup
Xtrim vdd vss top vref trim4 trim3 trim2 trim1 trim0 slope3 slope2 slope1 slope0
+ sb0 sb1 sb2 sb3 sb4 sb5 sb6 sb7 sb8 sb9 sb10 sb11 sb12 sb13 sb14 sb15 sbp sa sap trim

* estimated wire loads between blocks
Cwna na vss 40f      ; core to mirror, about 300 um
Cwnb nb vss 40f
Cwsa sap vss 20f     ; core to OTA through the replica path
Cwsb sbp vss 20f     ; core to OTA through the slope tree
Cwy y vdd 60f        ; gate line across the bank, OTA tail and start-up
Cwctl ctl vss 20f
Cwtop top vss 30f
Cwvref vref vss 20f
Cwiref iref vss 30f

.ends lemtrimref_loops

* the product, loops closed
.subckt lemtrimref vdd vss vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0
Xloops vdd vss vref iref trim4 trim3 trim2 trim1 trim0 en slope3 slope2 slope1 slope0
+ ctl ctl lin lin l1 l1 l2 l2 lv lv li li lemtrimref_loops
.ends lemtrimref
