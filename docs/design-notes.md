# Design notes

Each design failure met while building Dunsar: its symptom, cause and fix; and each recorded attempt
at a missed limit (what was changed, the figure it gave, the run that gave it). Runs are named as
`bench/corner` of `signoff sim signoff/dunsar.toml BENCH --corner CORNER`, or as the whole sign-off.
