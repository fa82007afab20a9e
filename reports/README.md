# Reports

`findings_tt_025C_1v80.md` is the findings summary of the six default cells at `tt_025C_1v80`, copied from `build/reports/tt_025C_1v80/findings.md`. Its first line names the run that made it: `dalint qa` at the commit given, on the simulation cache of a `make qa` run of the same cells at commit 0823eb6 (no deck or model changed between the two). The full CSV and the histograms stay in the build folder. See `doc/findings.rst` for how the rows and causes are made.
