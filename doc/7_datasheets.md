# 7. Datasheets

`foldleak datasheet --kit KIT --cell CELL` draws `build/datasheets/KIT/CELL.svg` with the plotters crate and writes its table to `CELL.csv`. It reads the cell's `results.json` at every corner of the kit's typical process at which the kit comparison writes the cell. `make` draws one for every cell of `CELLS` on each kit, after the kit's libraries are assembled.

## 7.1 Corners drawn

A kit that writes the cell at no typical corner, which is sky130 in this release, gets a sheet of its characterised typical corners instead. That sheet says in red under its title that it is not a written library, gives each corner's reason from the verdict (the text of its pending row), and marks every CSV column as not written. On a kit that writes the cell at some typical corners, the others are not drawn and each is named in the notes with its reason. A sheet with one corner is drawn with a note and has no ratio.

## 7.2 Contents

The SVG holds the items below.

| Item    | Contents |
|---------|----------|
| Title   | full cell name, kit, typical process, supply and the run of the records (for example foldleak 0.1.0 characterise, ngspice-45) |
| Chart   | temperature in C on a linear axis, leakage in W on a log10 axis, a thin grey line with markers for every state in enumeration order (64 on mux4_1, 32 on sdfxtp_1), then heavier lines for the mean with every pin at 0.5 (`cell_leakage_power`), the least state and the worst state |
| Shading | the range outside -40 to 125 C on each side where a corner lies, labelled as an extrapolation of the models |
| Legend  | the worst and least `when` strings with their value at the hottest corner and the states tied with each, the mean, and the rule by which they are named |
| Notes   | corners not drawn, or drawn but not written, each with its reason, and a one-corner sheet |
| Table   | every state with its role, its leakage at each corner and the ratio of the hottest to the coolest corner, then the mean. Both corners of the ratio are named under the table, and a column outside -40 to 125 C is starred as an extrapolation of the models. |

The CSV holds the table with one column per corner, headed by the corner, its temperature, the unit and its marks (`"typ_1p20V_150C (150 C) W, extrapolation of the models"`, `"tt_025C_1v80 (25 C) W, not written"`), and a last column headed by both corners of the ratio.

## 7.3 Worst and least states

The worst and least states are the `extremes` of `results.json` at the hottest corner drawn. States within the re-solve bound (1% or 1 fA times the supply) of the worst or least are tied with it, and the first in enumeration order is named (`src/worker/`).

The worst and least states of nand4_1 at the hottest corner of each kit are given below, from the sheets drawn by `make` on this release.

| Kit             | Corner                                                  | Worst                  | Least                      |
|-----------------|---------------------------------------------------------|------------------------|----------------------------|
| sg13g2_stdcell  | typ_1p20V_150C (written, extrapolated)                  | A&B&C&D, 3.3635e-8 W   | !A&!B&!C&!D, 4.4251e-10 W  |
| sky130_fd_sc_hd | tt_150C_1v80 (characterised, not written, extrapolated) | A&B&C&D, 1.1347e-9 W   | !A&!B&!C&!D, 5.4614e-12 W  |

## 7.4 Drawing

plotters 0.3 is built with its default features off and only `svg_backend` and `line_series` on, so `cargo tree` lists plotters-backend, plotters-svg and num-traits and nothing else. Without the `ttf` feature plotters sizes text by a fixed estimate, and the SVG backend writes each label as a `<text>` element, so no font file, fontconfig or FreeType is read.

The sheet holds no date, so it is rebuilt to the same bytes from the same records. The generator and the records drawn are named in an XML comment after the opening tag.

## 7.5 Read-back check

`foldleak datasheet --check` reads the rebuilt sheet back. It fits each axis to its tick labels (the y axis in log10), maps every point of every coloured line back to temperature and leakage, and holds each to its record within 1.5 px of either axis. The points and tick labels are placed to whole pixels, so 1.5 px allows half a pixel for the point and one for the labels. `--committed FILE` also holds FILE to the rebuilt sheet by the same bound.

On the nand4_1 sheets 1.5 px is 2.9% (sg13g2, four decades) and 4.4% (sky130, six decades) of the leakage, and the largest miss over every sheet of both kits was 0.91 px (sky130 mux4_1).

The `reports-check` stage of `make test` checks every sheet and holds the two samples under `datasheets/` to the rebuilt ones. Drawing the 15 sheets takes 0.18 s, and `make datasheets` on a tree whose libraries are up to date took 2.7 s at `-j3`, most of it in the corner stamps that every make runs.
