# 4. Corners and cells

Every cell of `kits/KIT/kit.toml` and every mapping candidate of its `[mapping]` is characterised at every corner of the locked limits, and the kit comparison of chapter 5 decides which libraries are written. A cell list can name any other cells of the kits, and a temperature list can add typical corners beside the locked ones.

## 4.1 Cells and locked corners

The cells of `kit.toml`, the locked corners and the reference corners of each kit are given below. The mapping candidates of section 5.2 are characterised with them.

| Kit             | Cells                                                                | Locked corners                                                                                         | Reference corners                                        |
|-----------------|----------------------------------------------------------------------|--------------------------------------------------------------------------------------------------------|----------------------------------------------------------|
| sky130_fd_sc_hd | nand4_1, mux4_1, ebufn_2, dlxtp_1, sdfxtp_1, buf_8, inv_1, nand2_1   | tt_n40C_1v80, tt_025C_1v80, tt_100C_1v80, tt_125C_1v80, tt_150C_1v80, ss_n40C_1v60, ff_n40C_1v95      | tt_025C_1v80, tt_100C_1v80, ss_n40C_1v60, ff_n40C_1v95   |
| sg13g2_stdcell  | nand4_1, mux4_1, ebufn_2, dlhq_1, buf_8, inv_1, nand2_1              | typ_1p20V_m40C, typ_1p20V_25C, typ_1p20V_125C, typ_1p20V_150C, slow_1p08V_125C, fast_1p32V_m40C       | typ_1p20V_25C, slow_1p08V_125C, fast_1p32V_m40C          |

150 C lies outside the models' qualified range of -40 to 125 C, and every output at that temperature says that its values are an extrapolation of the models.

## 4.2 Cell and temperature lists

The specification takes a cell list and a temperature list, which make reads as `CELLS` and `TEMPS`.

    make CELLS='dfrtp_1 a21oi_1' TEMPS='-40 25 85 125 150'

`CELLS` names cells of the kits' Liberty by their short names, or `all` for every cell of both kits. Its cells and the kit's mapping candidates are characterised at every corner, judged by the kit comparison and drawn like the defaults. A name that one kit lacks is listed as missing on that kit, and a name that no kit has fails. An empty `CELLS` means the cells of `kit.toml` and the mapping candidates. A run with `CELLS` is never signed off, so `foldleak assemble` does not hold its libraries and rows to `signoff/KIT.toml` and `signoff/pending`, and says so.

A cell is refused before any worker starts when it has no function (fill, decap, tap and diode cells), when it has an `inout` pin, or when it has a `statetable` (the clock-gate cells come with the timing release). A refused cell that `CELLS` names fails the run with the reason, and `all` passes over it and lists it with the reason in `build/corners/KIT.toml`.

Each temperature is characterised at the kit's typical process and nominal supply (tt at 1.80 V on sky130, tt at 1.20 V on sg13g2). A temperature equal to that of a locked corner at the typical process is that corner. Any other temperature is added as a corner named in the kit's own style from `[typical]` in `kit.toml`, for example `tt_085C_1v80` and `tt_n05C_1v80` on sky130, `typ_1p20V_85C` and `typ_1p20V_m5C` on sg13g2. An empty `TEMPS` means the locked corners alone (-40, 25, 125 and 150 C at the typical process).

`make` first runs `foldleak corners`, which checks both lists against both kits and rewrites `build/corners/KIT.toml` and `build/corners/corners.mk` only when they change. It then makes the libraries and datasheets in a make of its own that includes `corners.mk`. Every foldleak command that loads a kit takes its cells from `build/corners/KIT.toml` and adds its corners to those of the locked limits, which are never edited.

A malformed list fails with a message that names it, before any worker starts, in the cases listed below.

| List    | Fails on                                                                                                                                                                                                  |
|---------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| `TEMPS` | a word that is not a number (`hot`, `85C`), a temperature given twice, one below -273 C, one that is not a whole number of degrees (corner names carry whole degrees), a name that a locked corner at another temperature already has |
| `CELLS` | a name that no kit's Liberty holds (short names only), a name given twice, `all` beside other names, a refused cell                                                                                      |

## 4.3 Workers that fail

Make runs each worker with `--record`. A worker whose op still falls into stepping after its started run (section 1.7), or whose stored value's moves are stepped over, then leaves the reason in `build/run/KIT/CORNER/CELL/failed.txt` and a fragment that holds only a comment, and exits 0. The kit comparison reads the reason and leaves the cell out of that corner as not characterised, and every corner that needs it there follows by the rules of section 5.2. Any other error, such as a kit, deck, file or read-back error, still fails the worker and stops make. Under `CELLS` every error is recorded this way, because that run is never signed off.

## 4.4 Added corners

An added corner is handled as listed below.

| Step             | Added corner                                                                                                                                                          |
|------------------|-----------------------------------------------------------------------------------------------------------------------------------------------------------------------|
| Worker           | characterised like any corner, with a stamp of its own, and marked as an extrapolation of the models outside -40 to 125 C                                             |
| Kit comparison   | judged by rules 3 to 5 of section 5.2 like any corner that the kit does not ship, and never a reference corner. The report lists the added corners. |
| Assemble         | its library written or left out by the verdict, and listed in `written.txt` when written                                                                              |
| Oracle, mapping  | run on it when written (`make oracle`, `make mapping`)                                                                                                                |
| Datasheet        | drawn with the kit's other typical corners                                                                                                                            |
| Sign-off         | none. `signoff/KIT.toml` and `signoff/pending` name the locked corners alone, and `foldleak assemble` holds only the locked corners to them.                            |

A corner added this way is therefore oracle-checked but not signed off. With `TEMPS=85`, sg13g2 writes `typ_1p20V_85C` with every cell, because every cell is written at `typ_1p20V_25C` and `slow_1p08V_125C`, the reference corners that it needs. sky130 leaves `tt_085C_1v80` out, because `tt_100C_1v80`, the nearest reference temperature above, writes nothing.

`tests/temps_check.sh` makes this run in a copy of the tree, runs the oracle on `typ_1p20V_85C` and checks both datasheets at 85 C. It then runs `CELLS='a21oi_1 dfrtp_1'`, which writes sg13g2 a21oi_1 where it passes, lists dfrtp_1 as missing on sg13g2, and records sky130 dfrtp_1's failed worker at tt_150C_1v80, and returns to the defaults. It also runs each malformed list and refused cell once and requires that no worker starts. Returning to the defaults drops an added corner from the verdict and `written.txt`, but its files under `build/` stay in place.

## 4.5 Stamps and rebuilds

A corner's fragments depend on the corner's stamp, on `kits/KIT/kit.toml`, on `kits/KIT/cells.toml`, on `kits/KIT/leakage.sp` and on the foldleak binary. The stamp holds the corner's record from the locked limits and a SHA-256 key over that record, every file the corner's model section reads, the kit's start-up file and the OSDI files it loads.

Make runs `foldleak stamp` for every corner on every run, and the stamp is rewritten only when its text changes, so a changed temperature of one corner rebuilds that corner alone. For the same reason `make -q` exits 1 and `make -n` lists every worker even on an up-to-date tree. `tests/stamp_check.sh` rebuilds one changed corner in a copy of the tree.
