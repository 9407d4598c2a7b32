# Recorded runs

The files below are written by `make record` and `make crossings`, or by hand runs named in each file, and cited by the documents. CI does not write them.

| Folder | Generator | Contents |
|---|---|---|
| `signoff/` | `signoff run signoff/lna.toml` (its `spec/table.md` and `spec/values.csv`) | every row at every corner and mismatch sample, on lna_core as Magic extracts it from the drawing, with lna_bias and lna_match schematic |
| `op/` | the `op` bench, `signoff sim signoff/lna.toml op --corner CORNER` | DC levels, device operating points and the R, C and pole of nodes x, y, d, s and o at 2 GHz |
| `probe/` | the `probe` bench, `signoff sim signoff/lna.toml probe --corner CORNER` | stage gains at 0.6, 2 and 5 GHz, alpha, gm2, gm3e, GBW_S and the R, C and pole of y and s at 5 GHz |
| `schematic/` | `make record-schematic`: sparam, noise, iip3, psrr and func with `signoff sim ... --schematic --samples 0` | the main figures on the schematic core at every corner, beside runs/signoff |
| `well-junction/` | `signoff sim` of sparam and noise by hand, with and without the isolbox devices (its README) | what the isolated p-well junctions were worth on the schematic |
| `nfcheck/` | the `nfcheck` bench at tt and ss_hot | NF at 2 GHz from .noise and from the closed form, with each device group's share of F - 1 |
| `crossings/` | `make crossings` on `crossings/crossings.toml`, which adds the crossing corners to `signoff/lna.toml` | sparam, bias, iip3 and func at ff_hot_low, ss_bcs_hot, ss_bcs_cold and ff_wcs_cold, with every row met or missed there |
| `attempts/` | `signoff sim` or `signoff run` with `make crossings` (`bias-legs-tracking`, `replica-at-m2-drain`, `follower-legs-saturated`), or `signoff run` on the first netlist (`mb-low-density`, whose patch is against that netlist), or `signoff sim` after `make layout` on a copy (`layout-first-drawing`, against layout/lna_core.tcl, and `match-schematic-ladder`), on a copy with the attempt's patch applied (`patch -p1`) | design attempts that were not adopted, each a patch and a table of its figures at every corner; each table names the runs it comes from |
