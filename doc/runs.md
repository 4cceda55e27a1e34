# Sign-off run times

The whole `signoff run`, faults included, must finish within 25 minutes on two cores. Each change that adds to the sign-off adds a row here, timed on what `make gds netlist bench` has just built:

```sh
time taskset -c 0,1 signoff run signoff/emprow.toml
```

| change | commit | cells | benches | faults | wall time | verdict |
|---|---|---|---|---|---|---|
| row inverter and NAND cells | a91f92e | 13 | `cells` at TT, SS and FF | 1 | 55 s | SIGNOFF OPEN |

In that run `drc` took 10 s, `lvs` and `pex` 4 s each, `spec` 46 s and `faults` 8 s. The checks overlap, so these add up to more than the wall time.
