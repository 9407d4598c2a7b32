# Recorded runs

The files below are written by `make record`, `make crossings`, `make record-curves`, `make record-trim` and `make iip3-sweep`, or by hand runs named in each file, and cited by the documents. CI does not write them.

| Folder | Generator | Contents |
|---|---|---|
| `signoff/` | `signoff run signoff/lna.toml` (its `spec/table.md` and `spec/values.csv`) | every row at every corner and mismatch sample, on lna_core as Magic extracts it from the drawing, with lna_bias and lna_match schematic |
| `signoff-before-redraw/` | `signoff run signoff/lna.toml` on the sources before the summing stage was redrawn, with the sparam and package benches already on the sweep that holds both band edges but before their band figures started below 0.6 GHz, so its S11 leaves out the 0.6 GHz point (its `spec/table.md` and `spec/values.csv`) | the reference for the redraw, the rebalance and the new match |
| `wiring/` | `make wiring`: the probe bench at tt and `tools/netwiring.tcl` on its extracted core (its README) | each signal net's wiring capacitance and its largest part |
| `op/` | the `op` bench, `signoff sim signoff/lna.toml op --corner CORNER` | DC levels, device operating points and the R, C and pole of nodes x, y, d, s and o at 2 GHz |
| `probe/` | the `probe` bench, `signoff sim signoff/lna.toml probe --corner CORNER` | stage gains at 0.6, 2 and 5 GHz, alpha, gm2, gm3e, GBW_S and the R, C and pole of y and s at 5 GHz |
| `schematic/` | `make record-schematic`: sparam, noise, iip3, psrr and func with `signoff sim ... --schematic --samples 0` | the main figures on the schematic core at every corner, beside runs/signoff |
| `well-junction/` | `make well-junction`: sparam at tt and ss_hot with `--schematic`, on the schematic as it is and on a copy with the kit's isolbox devices put back (its README) | what the isolated p-well junctions are worth on the schematic |
| `nfcheck/` | the `nfcheck` bench at tt and ss_hot | NF at 2 GHz from .noise and from the closed form, with each device group's share of F - 1 |
| `crossings/` | `make crossings` on `crossings/crossings.toml`, which adds the crossing corners to `signoff/lna.toml` | sparam, bias, iip3 and func at ff_hot_low, ss_bcs_hot, ss_bcs_cold, ff_wcs_cold and ff_wcs_hot_low, with every row met or missed there (iip3 and func at ff_wcs_cold stop on an ngspice warning, see signoff/pending) |
| `model/` | `make record`, from the `model` bench of the same whole run | each corner's fitted model card (`CORNER.mod`) and the transistor and model curves it was fitted and checked on |
| `model-fault/` | `signoff sim` of `sparam` and `model` by hand on a copy with `tests/faults/pad_shunt_on_core_side.patch` applied (its README) | what the planted pad-shunt fault does to the transistors and to the fitted model |
| `curves/` | `make record-curves`, the `s2p` bench of `benches/sweeps.toml` (its README) | S21, S11, S22 and NF from 0.1 to 10 GHz at every corner, for the datasheet's plots |
| `iip3-sweep/` | `make iip3-sweep`: the `model` bench, `tools/iip3sweep.tcl` and the `iip3_points` bench of `benches/sweeps.toml` (its README) | the model's IIP3 from 0.6 to 6 GHz at every corner, and the transistors at 1, 2 and 4 GHz at tt and ss_cold |
| `trim/` | `make record-trim`, the `trimcodes` bench of `benches/trim.toml` | Iref, S21, S11, NF, IIP3 and power at each trim code and corner |
| `attempts/` | `signoff sim` or `signoff run` with `make crossings` (`bias-legs-tracking`, `replica-at-m2-drain`, `follower-legs-saturated`), or `signoff run` on the first netlist (`mb-low-density`, whose patch is against that netlist), or `signoff sim` after `make layout` on a copy (`layout-first-drawing`, against layout/lna_core.tcl, and `match-schematic-ladder`), or `signoff sim` at the corners and crossings after `make layout` on a worktree of commit 42d6ab1 (`match-ladder-wcs-crossing`, `input-rf-185`, `cin-ten-units-ladder`, whose patches are against that commit), on a copy with the attempt's patch applied (`patch -p1`) | design attempts that were not adopted, each a patch and a table of its figures at every corner; each table names the runs it comes from |
