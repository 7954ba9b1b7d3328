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
step and thd benches run at the first four and at the two passive crossings at 1.62 V.

## Running them

    make crossings

The target runs `signoff sim` on signoff/crossings/nerlock_crossings.toml, one bench at one
crossing at a time with no mismatch, and writes every printed figure and row to
build/crossings.md. The configuration includes the locked limits and lists the same cells,
benches and project rows as the sign-off configuration. It sits below signoff/ so that
`make test` does not pick it up. A run that fails or prints no figures fails the target. The
44 runs took about 60 minutes on one core beside other work.

## Results

From `make crossings` started on commit 0999b4d, 2026-12-25, with A1/A2, A3 and the capacitor
pair drawn and extracted and the bank and buffer on their netlists. The commits after it up to
this note change no circuit line (a diff of the device lines of cells/ and of layout/core.py).
Every run finished, every block worked and every binding and project row that these benches
print was met at every crossing. The only rows missed are the stretch THD row, at every
crossing, as at the sign-off corners.

| figure (row limit) | ss 1.62 V 0 C | ss 1.62 V 70 C | ff 1.62 V 70 C | ff 1.98 V 0 C | ss 1.62 V 0 C RC low | ss 1.98 V 0 C RC low | ff 1.62 V 70 C RC high | ff 1.98 V 70 C RC high |
|---|---|---|---|---|---|---|---|---|
| ac.f0_khz (8-12) | 9.491 | 9.988 | 10.091 | 9.718 | 10.627 | 10.755 | 9.062 | 9.168 |
| ac.q (2.8-6.5) | 4.048 | 3.648 | 3.559 | 3.983 | 4.055 | 4.128 | 3.555 | 3.566 |
| step.ring_mv (<= 5) | 0.069 | 0.025 | 0.020 | 0.061 | 0.032 | | 0.048 | |
| thd.thd_db (<= -40) | -43.6 | -44.6 | -44.9 | -41.7 | -43.0 | | -45.6 | |
| thd.hd2_db | -48.0 | -47.3 | -47.9 | -44.0 | -46.3 | | -49.8 | |
| ota.a (<= 0.6) | 0.375 | 0.376 | 0.376 | 0.375 | 0.375 | 0.375 | 0.376 | 0.375 |
| ota.alpha | 0.884 | 0.868 | 0.863 | 0.877 | 0.884 | 0.883 | 0.863 | 0.862 |
| ota.vl_ratio | 2.354 | 2.312 | 2.298 | 2.338 | 2.354 | 2.352 | 2.298 | 2.295 |
| ota.gvcm_fwd_dev_pct (<= 2) | 0.770 | 0.513 | 0.480 | 0.653 | 0.770 | 0.705 | 0.480 | 0.502 |
| ota.gvcm_fb_dev_pct (<= 2) | 0.330 | 0.074 | 0.068 | 0.110 | 0.330 | 0.128 | 0.068 | 0.050 |
| bias.vmin_t1a_v (<= 0.3) | 0.208 | 0.254 | 0.240 | 0.197 | 0.208 | 0.209 | 0.240 | 0.241 |
| bias.idd_bank_na | 39.0 | 48.9 | 48.9 | 38.8 | 39.0 | 38.8 | 48.9 | 48.7 |
| buf.gain_min (>= 0.9) | 0.9958 | 0.9955 | 0.9941 | 0.9954 | 0.9958 | 0.9958 | 0.9941 | 0.9941 |
| buf.vin_lo_v | 0.707 | 0.687 | 0.643 | 0.657 | 0.707 | 0.694 | 0.643 | 0.629 |
| buf.vin_hi_v | 1.436 | 1.374 | 1.285 | 1.350 | 1.436 | 1.436 | 1.285 | 1.285 |
| buf.pm_deg | 71.6 | 71.8 | 70.7 | 70.5 | 71.5 | 71.4 | 70.7 | 70.7 |

Blank cells are crossings where the bench is not run. The full table, with every figure each
bench prints, is build/crossings.md after the run.

We note three things:

- Q stays within 3.55-4.13 at every crossing, inside the span of the sign-off corners'
  30-sample runs (3.15-4.63), so the mismatch rows there cover the crossings' Q as well.
- The passives set the f0 spread: 10.76 kHz at ss with RC low and 9.06 kHz at ff with RC
  high, while the transistor-only crossings stay within 9.49-10.09 kHz.
- THD is worst at ff, 1.98 V, 0 C (-41.7 dB, HD2 -44.0 dB), 0.2 dB worse than fast_hot, a
  corner no sign-off run covers. The row holds with 1.7 dB of margin there. The second
  harmonic is the open item of design note D16. The bank's compliance is tightest at ss,
  1.62 V, 70 C (0.254 V against 0.3 V).
