# Start-up from scrambled flip-flop states

Written by scripts/record_runs.py from `signoff sim` runs of commit 8226232 on 2026-12-24.

| run | settings | figures | rows | CPU min | exit |
|---|---|---|---|---|---|
| startup_scrambled at tt | corner as locked | none | none<br>unreadable figure 'tran simulation(s) aborted and 1 more; see build/records/startup_scrambled_tt/spec/startup_scrambled/tt/run.log' | 16.0 | 1 |
