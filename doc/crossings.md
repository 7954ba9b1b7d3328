# Nerlock crossings

The sign-off corners move process, supply, temperature and the passives together: slow_cold is
ss at 1.62 V and 0 C with resistors and capacitors high, and fast_hot is ff at 1.98 V and 70 C
with them low. The specification's ranges allow every other combination too. We run the
crossings that those two corners leave out, once and outside CI. They cover a slow process at
the low supply, cold and hot, a fast process hot at the low supply and cold at the high one,
and the passives moved against the transistors at both supply ends.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_1v62_0c | ss | 1.62 V | 0 C | typical |
| ss_1v62_70c | ss | 1.62 V | 70 C | typical |
| ff_1v62_70c | ff | 1.62 V | 70 C | typical |
| ff_1v98_0c | ff | 1.98 V | 0 C | typical |
| ss_1v62_0c_rclow | ss | 1.62 V | 0 C | low |
| ss_1v98_0c_rclow | ss | 1.98 V | 0 C | low |
| ff_1v62_70c_rchigh | ff | 1.62 V | 70 C | high |
| ff_1v98_70c_rchigh | ff | 1.98 V | 70 C | high |

Each block's shortest bench (ota, bias, buf) and the section's ac bench run at all eight. The
step and thd benches run at the first four and at the two passive crossings at 1.62 V. The thd
bench also runs with 30 fixed-seed mismatch samples at ff, 1.98 V, 0 C, where THD is worst.

## Running them

    make crossings

The target runs `signoff sim` on signoff/crossings/nerlock_crossings.toml, one bench at one
crossing at a time with no mismatch, and writes every printed figure and row to
build/crossings.md. The configuration includes the locked limits and lists the same cells,
benches and project rows as the sign-off configuration. It adds one row of its own,
thd_mismatch_crossing, which holds the thd figure to the thd row's -40 dB in each of 30
samples. The configuration sits below signoff/ so that `make test` does not pick it up. A run
that fails or prints no figures fails the target. A sampled run may exit 1 only when one of
its sampled rows is missed, which nerlock/crossings.py lists under the rows missed. The 44
runs without mismatch took about 60 minutes on one core beside other work, and the 30-sample
thd run takes about 30 minutes on two cores.

## Results

From the runs of `make crossings` on commit 195ea5e, 2026-12-25, with the local changes of
that session (measurement code, configurations, the thd bench's compression figure and the
ac bench's reference scale; the cells and layout/core.py equal the commit's). A1/A2, A3 and
the capacitor pair are drawn and extracted, and the bank and buffer are on their netlists. The
44 runs without mismatch ran three at a time with the target's own commands, and the sampled
run with `-j 3`. Every run finished, every block worked, and every binding, stretch and project
row that these benches print was met at every crossing, the sampled rows too.

| figure (row limit) | ss 1.62 V 0 C | ss 1.62 V 70 C | ff 1.62 V 70 C | ff 1.98 V 0 C | ss 1.62 V 0 C RC low | ss 1.98 V 0 C RC low | ff 1.62 V 70 C RC high | ff 1.98 V 70 C RC high |
|---|---|---|---|---|---|---|---|---|
| ac.f0_khz (8-12) | 9.517 | 9.899 | 9.876 | 9.806 | 10.676 | 10.824 | 8.857 | 8.957 |
| ac.q (2.8-6.5) | 3.830 | 3.693 | 3.765 | 3.886 | 3.808 | 3.881 | 3.787 | 3.831 |
| step.ring_mv (<= 5) | 0.147 | 0.099 | 0.111 | 0.118 | 0.044 |  | 0.268 |  |
| thd.thd_db (<= -40) | -63.8 | -67.7 | -70.2 | -63.1 | -65.1 |  | -68.4 |  |
| thd.hd2_db | -65.1 | -71.7 | -79.2 | -63.8 | -66.5 |  | -74.2 |  |
| thd.compress_db (-1 to 1) | -0.62 | -0.42 | -0.47 | -0.69 | -0.61 |  | -0.47 |  |
| ota.a (<= 0.6) | 0.501 | 0.501 | 0.501 | 0.500 | 0.501 | 0.500 | 0.501 | 0.500 |
| ota.alpha | 0.897 | 0.893 | 0.895 | 0.894 | 0.897 | 0.896 | 0.895 | 0.894 |
| ota.vl_ratio | 1.791 | 1.781 | 1.787 | 1.786 | 1.791 | 1.791 | 1.787 | 1.787 |
| ota.gvcm_fwd_dev_pct (<= 2) | 0.472 | 0.224 | 0.197 | 0.194 | 0.472 | 0.265 | 0.197 | 0.125 |
| ota.gvcm_fb_dev_pct (<= 2) | 0.308 | 0.078 | 0.088 | 0.067 | 0.308 | 0.058 | 0.088 | 0.122 |
| bias.vmin_t1a_v (<= 0.3) | 0.208 | 0.254 | 0.240 | 0.197 | 0.208 | 0.209 | 0.240 | 0.241 |
| bias.idd_bank_na | 39.0 | 48.9 | 48.9 | 38.8 | 39.0 | 38.8 | 48.9 | 48.7 |
| buf.gain_min (>= 0.9) | 0.9958 | 0.9955 | 0.9941 | 0.9954 | 0.9958 | 0.9958 | 0.9941 | 0.9941 |
| buf.pm_deg | 71.6 | 71.8 | 70.7 | 70.5 | 71.5 | 71.4 | 70.7 | 70.7 |

Blank cells are crossings where the bench is not run. The full table, with every figure each
bench prints, is build/crossings.md after the run.

We note three things:

- Q stays within 3.69-3.89 at every crossing, inside the span of the sign-off corners'
  30-sample runs, so the mismatch rows there cover the crossings' Q as well.
- The passives set the f0 spread: 10.82 kHz at ss with RC low and 8.86 kHz at ff with RC
  high, while the transistor-only crossings stay within 9.52-9.90 kHz.
- THD is worst at ff, 1.98 V, 0 C (-63.1 dB nominal), and the compression is largest there
  (-0.69 dB). The bank's compliance is tightest at ss, 1.62 V, 70 C (0.254 V against 0.3 V).

## THD over 30 mismatch samples at ff, 1.98 V, 0 C

The review of the drawn core (finding W1) found one kit draw at ff, 1.98 V, 0 C reading
-38.96 dB, while the locked thd row judges the nominal section only. The sampled run of
`make crossings`, on the amplifiers of commit 195ea5e:

    signoff sim signoff/crossings/nerlock_crossings.toml thd --corner ff_1v98_0c --samples 30 -j 3 --out build/signoff/crossings/thd.ff_1v98_0c.samples

| row | limit | worst (sample) | samples outside |
|---|---|---|---|
| thd_mismatch_crossing | at most -40 dB | -58.34 dB (10) | 0 of 30 |
| compression_mismatch_fast_hot (its limit, here at the crossing) | -1 to 1 dB | -0.84 dB (19) | 0 of 30 |

| figure | nominal | least | greatest | sigma over 30 samples |
|---|---|---|---|---|
| thd_db | -63.11 | -69.24 | -58.34 | 2.62 |
| hd2_db | -63.77 | -72.22 | -58.63 | 3.11 |
| hd3_db | -71.66 | -78.06 | -68.15 | 1.87 |
| compress_db | -0.69 | -0.84 | -0.47 | 0.08 |
| hf0 (small-signal gain at f0) | 3.790 | 3.054 | 4.315 | 0.289 |
| f0_thd_khz | 9.806 | 9.688 | 10.022 | 0.086 |

The same run on the weak-inversion amplifiers of commit b32105a (`--out
build/signoff/record/thd30_ff_1v98_0c`, -j 2, 1752 s) read -42.94 to -38.90 dB, with two
samples over -40 dB (sample 2 at -38.90 dB, HD2 -40.02 dB, and sample 22 at -39.23 dB). HD2
spread almost three times as much as HD3 there. Design note D22 has the change between them.
