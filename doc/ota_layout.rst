Layout of the ota
=================

The drawn core is the ota with its CMFB (xschem/ota.sch). layout/ota.tcl draws it in Magic from the kit's device generator, one finger at a time, and `make build/ota.gds` writes the GDS. The ota's rows in signoff/modulator.toml, and the gain row of signoff/ota.toml, run on the netlist that the sign-off extracts from it. The cell is 24286 um^2 at the sizes of the present schematic (`signoff run signoff/ota.toml`, SIGNOFF PASS).

.. image:: ota_layout.png

Devices and rows
----------------

A table at the top of the script gives every device of the schematic by its name, with its model, total W, L and finger count, and a second table its nets. A size change is one line of the first table. The script stops when a device is drawn with another number of fingers than the table gives.

Fingers stand in rows with their diffusion tops aligned. Gates leave upwards to a gate channel above the row, sources and drains downwards to a channel below it, and every net has one metal2 track in each channel where it appears. Each row sits in its own guard ring (p tap to vss, n tap in the well to vdd). Neighbouring fingers of the same model and size that meet on the same net abut and share that strip of diffusion, as the generator's own multi-finger device does. Gates shorter than 0.5 um (the CMFB switches) keep apart, because their contact heads would touch. A diode whose drain strip is its own (every diode but M24) joins that strip to its gate on metal1, so the net needs a track in only one of the two channels.

========= ============ =============================================================
Row       Kind         Fingers, left to right (D: dummy)
========= ============ =============================================================
shunt     pMOS         D 7 8 20 D
mirror    pMOS         D 9 10 5 6 11 12 D
ab        nMOS         D 13 14 14 13 D
pair      nMOS         D 3 3 4 4 3 3 4 4 D 26
cm        nMOS         D 17 18 D
swn       nMOS         28 30 36 37
swp       pMOS         29 31 21 23
tail      nMOS         D 25 2 2 2 2 2 1 D, and below it D 25 2 2 2 2 2 19 D
clamp     nMOS         22 24 24 24 24
========= ============ =============================================================

Every row of the table but tail and clamp has a twin directly below it, in the same columns, with each device replaced by its partner of the other half (M3 and M4, M5 and M6, M13 and M15, M28 and M32, and so on) and the neutral devices by dummies of the same size. The pair rows are therefore D 3 3 4 4 3 3 4 4 D 26 over D 4 4 3 3 4 4 3 3 D 27: each M3 finger pair shares its drain, so node C carries four drain strips a side, as the schematic's nf = 8 assumes, and the two rows line up in columns, with M26 and M27 in the same place at the end of their rows. The class-AB mirrors are common-centroid within each half (M13 M14 M14 M13 over M15 M16 M16 M15). The cross mirrors M11 and M12 and the CMFB pull-downs M17 and M18 belong to opposite halves and have two fingers each, one in each twin row and crossed (11 12 over 12 11), which puts the centroids of the two devices together. In a row of their own they would have needed two tracks of different distance for the two halves. The schematic gives M11 to M18 nf = 2 at their old total W and L.

Balance of the halves
---------------------

The twin rows are images of each other, so every p net has in one row the stubs that its n net has in the other. Each row chooses which half takes the near end of its channels: the first row gives it to the p half and the twin to the n half. A channel holds the near half's nets, then the row's rail as a shield (drawn as a bare track where no finger uses it), then the other half's nets, then the neutral nets, so the two halves of a pair never take adjacent tracks and the track of each half has the same index in its own row.

The metal3 spines stand right of the rows in columns of vss p vss n vss, with one vss shield between two pairs, so each half has a shield on either side. A pair takes the first pair of columns where it fits beside the pairs already placed, so nets of different heights share a column (topp and topn stand below ca and cb). The neutral nets follow, and cmref and the clocks stand last. The references of cmref and clampref (M21, M22, M23, M24) stand in the switch rows and the clamp row, away from node C, the outputs and the inputs. The n spine of a pair stands two spine pitches (4 um) further out than the p spine, so each p track starts 4 um further left, and both halves have the same length of metal2. The MIM capacitors stand right of the spines beside the CMFB rows, and the metal4 strap of each n-half plate starts over the p spine, so both straps have the same length and each crosses the other half's spine.

`make build/ota.gds` prints the metal of each pair into build/ota.magic.log:

===================== ================= ==================
Pair                  Metal1 stubs, um  Metal2 tracks, um
===================== ================= ==================
ca, cb (node C)       27.78             128.19
outp, outn            18.42             269.77
inp, inn              16.48             59.10
dp, dn                15.36             83.15
topp, topn            20.24             50.69
botp, botn            6.12              30.66
===================== ================= ==================

The figures are the same for both halves of every pair. `make caps` (tools/net_caps.tcl) reads the netlist that ota_ac ran on in the last `signoff run signoff/ota.toml` (build/signoff/ota/spec/ota_ac/tt/cells.spice, the same at every corner) and adds every capacitor card to both of its nets, so a net's figure is its wiring capacitance to the rails and to every other net. It fails when node C, the outputs or the inputs differ by more than 2% between the halves, and `make test` runs it after the sign-off of the drawn core. On this layout it prints:

============ ======= ======= ============ ======================
Pair         p, fF   n, fF   Difference   Previous layout, fF
============ ======= ======= ============ ======================
ca, cb       44.77   44.63   0.31%        49.82, 54.04 (8.13%)
outp, outn   64.97   64.44   0.83%        52.09, 53.83 (3.29%)
inp, inn     18.17   18.10   0.35%        17.88, 19.00 (6.08%)
dp, dn       20.32   20.27   0.23%        13.89, 13.28 (4.47%)
topp, topn   27.39   27.91   1.88%        35.50, 38.28 (7.52%)
botp, botn   18.04   18.04   0.02%        29.12, 28.40 (2.52%)
============ ======= ======= ============ ======================

The last column is the same script on the netlist that ota_ac ran on with the previous layout, where it fails on all three checked pairs. The direct coupling of the halves fell from 4.58 to 2.03 fF at node C and from 6.31 to 1.57 fF at the outputs. ca couples 3.04 fF to inp and cb 3.01 fF to inn, neither node C nor the inputs couple to cmref or a clock, and the outputs couple 0.22 and 0.18 fF to cmref. Node C carries 12.93 um^2 of drain area a side, against 19.89 um^2 before. The outputs and dn and dp carry more wiring than before (12 and 6.4 fF), because every track of a twin row runs from the left end of its row to the spines.

Rows on the extracted core
--------------------------

The table compares the previous layout with this one, each from `signoff sim signoff/modulator.toml BENCH --corner C --samples 0` on its own extracted netlist.

=========== ======== ================ ======== ========
Bench       Corner   Figure           Before   After
=========== ======== ================ ======== ========
ota_ac      tt       gain_db          51.36    50.70
ota_ac      tt       ugf, MHz         123.36   127.17
ota_ac      ss_cold  gain_db          51.92    51.69
ota_ac      ss_cold  ugf, MHz         106.84   111.23
ota_loop    tt       pm_deg           67.91    69.07
ota_loop    tt       cm_pm_deg        82.52    83.70
ota_loop    ff_cold  pm_deg           68.86    69.78
ota_loop    ff_cold  cm_pm_deg        83.52    84.89
integ_step  ss_hot   settle_ns        15.61    16.20
integ_step  ss_cold  settle_ns        24.93    23.72
=========== ======== ================ ======== ========

ota_loop also reads 70.52 and 82.42 deg at ss_hot and 71.25 and 82.85 deg at ss_cold on this layout (pm_deg and cm_pm_deg, same command). Settling at ss_cold gains 1.2 ns, because node C carries less drain area, and every row above stays met. The gain falls by 0.7 dB at tt, and by 0.7 dB over the swing at ss_hot (gain_swing_db 40.71 dB against its 40 dB, `signoff sim signoff/modulator.toml ota_ac --corner ss_hot --samples 0`). Nearly all of that loss comes from the class-AB mirrors M13 to M16 at two fingers of 3 um, which fall in another bin of the kit's model than one finger of 6 um (doc/failures.rst).

At the raised current
---------------------

The figures above are those of the balanced layout at the sizes it was first drawn with. The ota was then widened with its current, every branch 1.25 times (doc/ota_design.rst), by changing the size table alone, and the cell grew from 22757 to 24286 um^2. One spine then came out shorter than two via pads, which left a notch below the metal3 spacing that both DRC decks flagged, so a spine takes the pads' width between two vias closer than that spacing. At these sizes `make build/ota.gds` prints equal stubs and tracks for both halves of every pair (node C 28.28 and 128.19 um, the outputs 20.42 and 269.77 um, the inputs 16.48 and 59.10 um), and `make caps` after `signoff run signoff/ota.toml` reads:

============ ======= ======= ============
Pair         p, fF   n, fF   Difference
============ ======= ======= ============
ca, cb       48.53   48.39   0.28%
outp, outn   67.63   67.13   0.74%
inp, inn     19.65   19.59   0.33%
dp, dn       22.24   22.20   0.18%
topp, topn   28.45   28.92   1.63%
botp, botn   18.15   18.15   0.00%
============ ======= ======= ============

On that netlist `signoff sim signoff/modulator.toml BENCH --corner C --samples 0` reads settle_ns 20.83 ns at ss_cold and 16.09 ns at ss_hot (integ_step), pm_deg 65.88, 67.57, 68.33 and 66.76 deg at tt, ss_hot, ss_cold and ff_cold (ota_loop), and gain_db 50.49 dB with gain_swing_db 41.78 dB at ss_hot (ota_ac). With the class-AB mirrors at two fingers of 5 um the gain over the swing at ss_hot is back above the 41.43 dB of the first drawn core.
