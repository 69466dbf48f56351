# Bias layout, first cut

`python3 layout/core.py` now also draws the bias into build/layout/bias.gds, one cell of 7,442 um² (signoff run of signoff/bias.toml). It uses the same PCell calls and cache as the detector. The pmos row runs along the middle under the vdd rail and the nmos row along the bottom on the vss rail. Between them run 29 metal3 track slots, with nmos stubs on metal2 and pmos stubs on metal4 as in the detector. The two filters sit above the vdd rail on the left, the resistor segments across the top on the right, and the hold capacitor over an empty stretch of the nmos row.

The beta multiplier and both output mirrors share one row of 63 fingers of w=1u l=1u, in nine diffusions that hold IchL 13, degenerated 6, IchS 5, degenerated 6, reference 3, degenerated 6, IchS 5, degenerated 6 and IchL 13. The row is symmetric about the middle reference finger, so all four devices have the same centroid. The breaks are needed because the degenerated device's source is not vdd. The reference's three fingers sit together in the middle, and two of them are at a diffusion edge against 8 of the 24 degenerated fingers. No dummy transistors were drawn, since they would need devices in circuits/bias.sp. The six l=4u devices form two abutted diffusions on vss, with the diode and the core's mirror side by side in the middle and the cascodes on either side. The enable inverters, switches and output cascodes sit together at the left end.

The 23 rppd segments run along x at a 1.35 um pitch as one serpentine from vdd at the bottom to the degenerated node at the top, with a dummy above and below. Both dummies have both ends on vdd. The lower one is tied to the rail in metal1, and the upper one is shorted along its body in metal1 and strapped down in metal2. LVS drops them as shorted dummies, and the extraction lists them as `vdd vdd vss`.

The nets that swing when a leg switches (ich, the enables, the cascode drains and the mirror drains) have their tracks below the sinks, and ich has a free slot above it. With that order, no wiring capacitance between ich and another net reaches 0.4 fF, where an earlier order gave 21 fF to pre_s. The largest couplings in build/extracted/bias.spice are now ncascode to degenerated (22 fF, adjacent tracks), IchL to IchS mirror drains (21 fF), and nbias to ncascode (9 fF). Total wiring capacitance is 409 fF.

Checks run on the first cut, with IchL at 28 fingers. The kit's KLayout deck on one thread without density (`run_drc.py --no_density --mp=1 --density_thr=1`) finds nothing. So does `signoff run build/layout/bias.toml --only drc,lvs -j 1`, with a scratch configuration of kind analog that has the library keys only. LVS matches 57 devices and 8 ports, and every transistor in build/extracted/bias.spice has its schematic's finger count, finger width and length. The project's own measure of LU.b and wide-line spacing, layout/rules.py, finds nothing on the bias. Antennas, density, pex and the startup row were not run there. With IchL at 26 fingers, signoff/bias.toml passes DRC, LVS and the startup row on the extracted bias (9.03, 10.93 and 6.55 us at typ, slow_cold and fast_hot). The detector draws the same polygons as before, and its planted pair_gates fault still fails LVS with this script. The fault patch now applies one line lower.

Six places needed working round the kit, beyond the detector's four. The 2x2 via stack from metal3 to TopMetal1 has a 0.61 um metal3 pad, so each landing track has a free slot on both sides. TopMetal1 needs 1.64 um of width and space, so the three landings are 3.3 and 4.5 um apart in a gap of the pmos row with no stubs. The rppd's SalBlock reaches 0.2 um past its poly and Sal.b wants 0.42 um, so segments 1.3 um apart failed and they are now 1.35 um apart. A metal1-to-metal5 via stack on the 0.6 um vdd rail left a 0.01 um step beside a column's rail wire (M1.b), so the bias's vdd rail is 0.62 um high. A gate of l=0.13u has its contact pad and metal2 stub too close to the columns' own, so each switch takes its gate contact out past the device on poly. The single-pin tracks of idet, itimer and icomp are drawn at least 0.8 um long for Metal3's minimum area (M3.d).
