# plumram: model runs

Written by model/model_runs.py (`make model-runs`) at a2e964d. Every figure below names the run that made it; transistor figures are signoff sim runs, model figures are model/plumram_model.sv in Icarus with the parameters they list.

## Parameters (tt, 1.2 V, 27 C)

From `signoff sim signoff/plumram.toml model_access --corner tt` (read path as blocks, the column extracted): t_clk2wl_ns 1.159, t_replica_ns 0.5594, t_sae2q_ns 0.3304, slew_bl 3.077, t_bl0_ns 0.08139, v_sa 0.5807, i_periph_na 62.11.
The model's access time 2.049 ns against 2.103 ns of the whole macro as transistors in the same run: error 2.55%.

Standby: i_periph_na = the macro's all-0 SLEEP current (102.24 nA, worst clock case, `signoff sim signoff/plumram.toml standby --corner tt`) less 16 columns holding 16 zeros (model/standby_pattern.csv), so the model's all-zeros standby equals that run's by construction; its all-ones figure is the model's own.

## All ones, all zeros, March C-

| run | result |
|---|---|
| all ones: write every word, read it back | 0 bits wrong; model standby 101.50 nA |
| all zeros: write every word, read it back | 0 bits wrong; model standby 102.20 nA |
| March C- and the weak-write screen (plumram_bist, WADIS = 1) | TDONE 1 after 211 CLK cycles, TFAIL 0 |

## Retention sweeps and DRV

Transistor DRV of one cell (hold_drv, 30 samples each): `signoff sim signoff/plumram.toml hold_drv --corner tt` and `signoff sim signoff/crossings.toml hold_drv --corner fs_cold_lv,sf_cold_lv --at temp=-40,125 --samples 30`. The model draws each of its 256 cells' DRV from that mean and sigma (fixed seed), holds a checkerboard in SLEEP and steps VDD down by 10 mV until every bit is lost, then raises it to 1.2 V and reads back.

| process, temp | DRV mean | sigma | mean + 3 sigma | model: first bit lost at | all lost at | bits wrong after |
|---|---|---|---|---|---|---|
| tt, -40 C | 0.142 V | 8.9 mV | 0.168 V | 0.16 V | 0.11 V | 256 |
| tt, 27 C | 0.175 V | 8.8 mV | 0.201 V | 0.19 V | 0.15 V | 256 |
| tt, 125 C | 0.222 V | 8.8 mV | 0.248 V | 0.24 V | 0.19 V | 256 |
| fs, -40 C | 0.190 V | 9.7 mV | 0.219 V | 0.21 V | 0.16 V | 256 |
| fs, 125 C | 0.265 V | 9.6 mV | 0.294 V | 0.29 V | 0.24 V | 256 |
| sf, -40 C | 0.129 V | 10.1 mV | 0.159 V | 0.15 V | 0.10 V | 256 |
| sf, 125 C | 0.201 V | 8.9 mV | 0.227 V | 0.22 V | 0.17 V | 256 |
