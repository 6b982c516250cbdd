# Benchmarks

## 1. Timing worker against one run per point

`time_nand4.sh` times `foldleak time` on sg13g2_nand4_1 at typ_1p20V_25C against the method of the open characterisers, which start one `ngspice -b` process for every table point and load the models each time. The worker runs first, in a scratch root under `build/bench/time_nand4/root` that holds copies of `kits/` and `spec/`, so its timing cache starts empty and the tree's `build/cache` is left alone. It reads the kit's Liberty and netlist and needs no leakage run.

The per-point method then replays the final points of every `cell_rise` and `cell_fall` table of the worker's `timing.json`, with the arc's single side state (the other three inputs high). Each point gets a deck of its own that loads the corner's section by `.lib`, includes the kit's netlist and ramps the related pin from rail to rail in the slew over 0.6. It measures the 50 % delay and the 20 % to 80 % transition with `.measure`. The options and temperature are those of the worker, and the step limit follows its rule (the smaller of 20 ps and a fortieth of the faster of ramp and output transition) with the point's own written transition. Each deck stops three written transitions after the written 50 % crossing. A plain characteriser does not know these values in advance, so the choice favours the per-point method. Both methods run one after the other on one core with one OpenMP thread, and every delay of the per-point decks is compared with `timing.json` so that both do the same work.

## 2. Running

The benchmark is not part of `make test` or CI. It needs `jq` besides ngspice and a release build.

    cargo build --release
    taskset -c 2-7 bash bench/time_nand4.sh

The script pins itself to the first allowed core, or to `CORE`. `STRIDE=n` times every n-th point of the per-point method and scales its time by the point count, which is only needed where all points would take more than about 10 minutes. The decks, logs and `summary.txt` are left in `build/bench/time_nand4/`.

## 3. Results

The table below is from the run of 2026-12-20 at 14:35 UTC on commit 703a207 with this script and ngspice-45, with all 1183 points timed (`STRIDE` unset). It was run as `CORE=6 taskset -c 2-7 bash bench/time_nand4.sh`, because workers of other checkouts were pinned to cores 2 and 3 at the time and a run on core 2 had lost a quarter of its wall time to them. Seconds per point are the wall time over the 1183 table points, and the ratio is the wall time over that of the worker.

| Method               | Points or transients | Wall (s) | CPU (s) | Seconds per point | Ratio |
|----------------------|----------------------|----------|---------|-------------------|-------|
| foldleak time        | 2601 transients      | 87.2     | 87.2    | 0.0737            | 1.0   |
| ngspice -b per point | 1183 points          | 177.0    | 176.2   | 0.1497            | 2.03  |

The worker was 2.03 times as fast as the per-point method in wall time and 2.02 times in CPU time, against a target of 20, so the target is not met. A batch run spent 0.044 s in the analysis that ngspice logs and the other 0.106 s on start, parse and model load, while the worker spent 0.034 s a transient. The worker ran 2601 transients for the 1183 final points, because it also chooses the side state on the kit's grid, refines the grid and solves each table's middle point again. The per-point delays agreed with `timing.json` within 0.084 ps and 0.06 %, and the transitions within 0.161 ps.
