# Sign-off run times

The whole `signoff run`, faults included, must finish within 25 minutes on two cores. Each change that adds to the sign-off adds a row here, timed on what `make gds netlist bench` has just built:

```sh
time taskset -c 0,1 signoff run signoff/emprow.toml
```

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| row inverter and NAND cells | 2b64d15 | 13 | `cells` at TT, SS and FF | 1 | 90 s | SIGNOFF OPEN |

In that run `drc` took 47 s, `lvs` and `pex` 5 s each, `spec` 77 s and `faults` 12 s. The checks overlap, so these add up to more than the wall time.
