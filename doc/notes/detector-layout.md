# Detector layout, first cut

`python3 layout/core.py` from the project's root draws the detector into build/layout/detector.gds, one cell of 45.79 by 13.98 um (640 um²). It needs gdstk, which .ci/run installs. The MOS devices, the cap_cmim and two via stacks come from IHP's PCells, generated one at a time through $PYTHON_EXE and kept in build/layout/pcells. Delete that folder to generate them again.

Checks run on this cut. The kit's KLayout deck with its maximal rule set, on one thread and without density, finds nothing, both through `run_drc.py --no_density --mp=1 --density_thr=1` and through `signoff run build/layout/detector.toml --only drc,lvs -j 1`. LVS matches 26 devices and 7 ports, and every transistor has its schematic's finger count and finger width in build/extracted/detector.spice. Those runs used a scratch configuration of kind analog with the library keys only, and antennas, density, pex and the spec row were not run there. signoff/detector.toml now judges the cell in CI.

The pmos sit in a row along the top and the nmos along the bottom, each with its well or substrate tie under a metal1 rail. Between them run twelve metal3 tracks, one a net. Nmos pins reach them on metal2 and pmos pins on metal4, so stubs from the two rows never meet whatever the track order. The bias and tail source come first, then the input pair in its own well, then the second stage and output with the cross capacitor over the output nmos. The cascodes and mirror sit under the pair, which keeps drive and out1 short.

The input pair is ABBA over two pmos PCells of w=5u l=1u ng=2, drains outside, the tail in the middle of each and tied to its well. xin_cap takes the outer fingers and xin_ref the inner ones. Both PCells are symmetric, so all four fingers see the same diffusion length, and the tail well reaches 1.5 um past the pair to keep the well edge away. No dummies were drawn. The outer fingers still have no poly beside them on one side. If the offset budget needs that evened out, add one shorted dummy at each end, which needs two devices in circuits/detector.sp.

Four places needed working round the kit. The PCell library writes its preprocessed modules under fixed names in TMPDIR, so two runs side by side would overwrite each other, and core.py gives it build/layout/tmp. ntap1 draws nBuLay under its tap, so the well and substrate ties are drawn directly as Activ, Cont and Metal1, with pSD for the substrate. Metal1 on the column of a 0.3 um or 0.15 um finger is under the minimum area (M1.d failed on the first run), so each via pad on a column is 0.45 um long. The pmos PCell draws pSD only 0.18 um past its Activ, which would leave 0.14 um gaps between neighbours against pSD.b's 0.31 um, so each pmos row gets one pSD and one NWell over all its devices.

The schematic has 25 MOS and one cap_cmim, not 24 MOS. The largest wiring capacitances in the extraction are prec to prec_b (10 fF, adjacent tracks), casc to out1 (2.9 fF), and tail to vcap and to vref (2.4 and 2.0 fF).
