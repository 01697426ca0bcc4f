# SNDR: where the model puts the three planned attempts

Not attempts: projections on the model, to choose the attempts' order. Model fitted at each
corner to the schematic (scratch runs of model/bench.py on the committed circuits), the code that
the production trim picked there, -6 dBFS at 5.1171875 kHz, 65536 clocks, mean of seeds 11, 12,
13 (range in brackets), with the model's input noise set three ways:

| corner (code) | noise as fitted (.noise estimate, unchopped) | white terms only (a chopper that removes the 1/f) | white terms / 1.55 (chopper and lower F or larger Cs) |
|---|---|---|---|
| tt (9) | 67.73 dB (67.48..68.08) | 71.66 (71.37..72.03) | 72.40 (72.16..72.61) |
| slow (10) | 68.66 (68.57..68.78) | 71.88 (71.58..72.46) | 72.74 (72.52..73.01) |
| fast (9) | 67.15 (66.88..67.52) | 71.23 (70.98..71.55) | 71.88 (71.46..72.27) |

Reading: the chopper alone (attempt 1) leaves every corner short of 72 dB by 0.1 to 0.8 dB; with
1.55 times less white noise as well (attempt 2 or 3) tt and slow pass and fast sits at 71.9 dB,
within the seeds' scatter of the row. The loop's own quantization noise at these eps values
(ideal SQNR about 73.5 dB) takes a share that the analog noise cannot: the fast corner needs
about a factor 2 less white noise, or eps nearer its optimum (a finer trim step).
