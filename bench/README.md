# Benchmarks

## 1. Timing worker against one run per point

`time_nand4.sh` times `foldleak time` on nand4_1 of one kit (sg13g2_stdcell at typ_1p20V_25C, or `KIT` and `CORNER`) against the method of the open characterisers, which start one `ngspice -b` process for every table point and load the models each time. The worker runs first, in a scratch root under `build/bench/time_nand4_KIT/root` that holds copies of `kits/` and `spec/`, so its timing cache starts empty and the tree's `build/cache` is left alone. It reads the kit's Liberty and netlist and needs no leakage run.

The per-point method then replays the final points of every `cell_rise` and `cell_fall` table of the worker's `timing.json`, with the arc's single side state (the other three inputs high). Each point gets a deck of its own that loads the corner's section by `.lib`, includes the kit's netlist and ramps the related pin from rail to rail in the slew over 0.6. It measures the 50 % delay and the 20 % to 80 % transition with `.measure`. The options and temperature are those of the worker, and the step limit follows its rule (the smaller of 20 ps and a fortieth of the faster of ramp and output transition) with the point's own written transition. Each deck stops three written transitions after the written 50 % crossing. A plain characteriser does not know these values in advance, so the choice favours the per-point method. Both methods run one after the other on one core with one OpenMP thread, and every delay of the per-point decks is compared with `timing.json` so that both do the same work.

## 2. Running

The benchmark is not part of `make test` or CI. It needs `jq` besides ngspice and a release build.

    cargo build --release
    taskset -c 2-7 bash bench/time_nand4.sh
    KIT=sky130_fd_sc_hd CORNER=tt_025C_1v80 STRIDE=20 taskset -c 2-7 bash bench/time_nand4.sh

The script pins itself to the first allowed core, or to `CORE`. `STRIDE=n` times every n-th point of the per-point method and scales its time by the point count, which is only needed where all points would take more than about 10 minutes. The decks, logs and `summary.txt` are left in `build/bench/time_nand4_KIT/`.

## 3. Results

The table below is from the run of 2026-12-20 at 14:35 UTC on commit 703a207 with this script and ngspice-45, with all 1183 points timed (`STRIDE` unset). It was run as `CORE=6 taskset -c 2-7 bash bench/time_nand4.sh`, because workers of other checkouts were pinned to cores 2 and 3 at the time and a run on core 2 had lost a quarter of its wall time to them. Seconds per point are the wall time over the 1183 table points, and the ratio is the wall time over that of the worker.

| Method               | Points or transients | Wall (s) | CPU (s) | Seconds per point | Ratio |
|----------------------|----------------------|----------|---------|-------------------|-------|
| foldleak time        | 2601 transients      | 87.2     | 87.2    | 0.0737            | 1.0   |
| ngspice -b per point | 1183 points          | 177.0    | 176.2   | 0.1497            | 2.03  |

The worker was 2.03 times as fast as the per-point method in wall time and 2.02 times in CPU time, against a target of 20, so the target is not met. A batch run spent 0.044 s in the analysis that ngspice logs and the other 0.106 s on start, parse and model load, while the worker spent 0.034 s a transient. The worker ran 2601 transients for the 1183 final points, because it also chooses the side state on the kit's grid, refines the grid and solves each table's middle point again. The per-point delays agreed with `timing.json` within 0.084 ps and 0.06 %, and the transitions within 0.161 ps.

The sky130 run below was made the same day at 14:48 UTC on commit 874fe1a plus the `KIT` and `CORNER` variables of this script, as `KIT=sky130_fd_sc_hd CORNER=tt_025C_1v80 STRIDE=20 CORE=4 taskset -c 4 bash bench/time_nand4.sh`. It timed every 20th point (52 of 1029) and scaled the per-point times by 1029/52.

| Method               | Points or transients | Wall (s) | CPU (s) | Seconds per point | Ratio |
|----------------------|----------------------|----------|---------|-------------------|-------|
| foldleak time        | 2101 transients      | 36.0     | 36.0    | 0.0350            | 1.0   |
| ngspice -b per point | 1029 points          | 3676.8   | 3673.6  | 3.5731            | 102.0 |

On sky130 the worker was 102 times as fast, which meets the target. A batch run there spends 3.55 s of its 3.57 s on start and model load, because the kit's model files are large, against 0.024 s of analysis. The timed per-point delays agreed with `timing.json` within 0.022 ps (0.03 %). The target is therefore met on sky130 nand4_1 and missed on sg13g2 nand4_1, whose models load in about 0.1 s.
