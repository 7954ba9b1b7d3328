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
step bench runs at the first four and at the two passive crossings at 1.62 V. The thd bench is
not run here yet, although review finding T5 asks for it.

## Running them

    make crossings

The target runs `signoff sim` on signoff/crossings/nerlock_crossings.toml, one bench at one
crossing at a time with no mismatch, and writes every printed figure and row to
build/crossings.md. The configuration includes the locked limits and lists the same cells,
benches and project rows as the sign-off configuration. It sits below signoff/ so that
`make test` does not pick it up. A run that fails or prints no figures fails the target. The
38 runs took about 25 minutes on one core.

## Results

From `make crossings` on commit 64f7c6d, 2026-12-24, on the schematic. The amplifiers are
being resized in parallel, so this table will be rerun at the end. Every run finished, and
every row that these benches print was met at every crossing (f0, q, ringing, slew_ratio,
vcm_window_fwd, vcm_window_fb, buffer_window, bank_compliance). No block stopped working.

| figure (row limit) | ss 1.62 V 0 C | ss 1.62 V 70 C | ff 1.62 V 70 C | ff 1.98 V 0 C | ss 1.62 V 0 C RC low | ss 1.98 V 0 C RC low | ff 1.62 V 70 C RC high | ff 1.98 V 70 C RC high |
|---|---|---|---|---|---|---|---|---|
| ac.f0_khz (8-12) | 9.695 | 10.201 | 10.301 | 9.923 | 10.873 | 11.008 | 9.238 | 9.348 |
| ac.q (2.8-6.5) | 3.414 | 3.137 | 3.099 | 3.405 | 3.428 | 3.483 | 3.089 | 3.099 |
| step.ring_mv (<= 5) | 0.0186 | 0.0063 | 0.0054 | 0.0160 | 0.0067 | | 0.0153 | |
| ota.a (<= 0.6) | 0.375 | 0.375 | 0.376 | 0.375 | 0.375 | 0.375 | 0.376 | 0.375 |
| ota.alpha | 0.858 | 0.843 | 0.839 | 0.853 | 0.858 | 0.857 | 0.839 | 0.838 |
| ota.vl_ratio | 2.284 | 2.245 | 2.235 | 2.271 | 2.284 | 2.283 | 2.235 | 2.233 |
| ota.gvcm_fwd_dev_pct (<= 2) | 0.773 | 0.512 | 0.479 | 0.648 | 0.773 | 0.698 | 0.479 | 0.500 |
| ota.gvcm_fb_dev_pct (<= 2) | 0.363 | 0.093 | 0.085 | 0.136 | 0.363 | 0.157 | 0.085 | 0.031 |
| bias.iref_na | 91.0 | 114.3 | 114.3 | 91.0 | 91.0 | 91.0 | 114.3 | 114.3 |
| bias.ratio_t1a | 0.9956 | 0.9961 | 0.9966 | 0.9963 | 0.9956 | 0.9958 | 0.9966 | 0.9967 |
| bias.vmin_t1a_v (<= 0.3) | 0.208 | 0.254 | 0.240 | 0.197 | 0.208 | 0.209 | 0.240 | 0.241 |
| bias.idd_bank_na | 39.0 | 48.9 | 48.9 | 38.8 | 39.0 | 38.8 | 48.9 | 48.7 |
| buf.gain_min (>= 0.9) | 0.9958 | 0.9955 | 0.9941 | 0.9954 | 0.9958 | 0.9958 | 0.9941 | 0.9941 |
| buf.vin_lo_v | 0.707 | 0.687 | 0.643 | 0.657 | 0.707 | 0.694 | 0.643 | 0.629 |
| buf.vin_hi_v | 1.436 | 1.374 | 1.285 | 1.350 | 1.436 | 1.436 | 1.285 | 1.285 |
| buf.pm_deg | 71.6 | 71.8 | 70.7 | 70.5 | 71.5 | 71.4 | 70.7 | 70.7 |

Blank cells are crossings where the bench is not run. The full table, with every figure each
bench prints, is build/crossings.md after the run.

We note three things for the resizing and the final run:

- Q sits between 3.09 and 3.48 at every crossing, so the low end is 10 % above the row's 2.8
  before any mismatch. Q at tt is 3.30 on this revision (ac bench), and the fast, hot crossings are the
  lowest (3.089 at ff, 1.62 V, 70 C with RC high). They need the 30-sample runs that review
  finding T1 asks for once the amplifiers are resized.
- The passives set the f0 spread. f0 reaches 11.01 kHz at ss with RC low and 9.24 kHz at ff
  with RC high, while the transistor-only crossings stay within 9.69-10.30 kHz.
- The bank's compliance is tightest at ss, 1.62 V, 70 C (vmin_t1a_v 0.254 V against 0.3 V),
  hotter than any sign-off corner. The bank's figures do not move with the passives, since it
  holds no kit resistor or capacitor, and the buffer's move only in its loop (its MIM load
  and Cx).
