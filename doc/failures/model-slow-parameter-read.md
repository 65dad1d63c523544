# model: parameter file took ten seconds to read

The development parameter set has about 15,000 lines, most of them line_d entries. Reading it with a
loop over the characters of each line took 10 s of the 30 s that a model run may use. Icarus spends
about 5 us on each character test. We split each line with one `$sscanf` and check numbers with
`%g%s`, which rejects a trailing letter, a comma or a bare exponent. The file now reads in about 1 s.

Table look-ups had the same problem. A function call per grid point made each cycle three times slower,
so the interpolation reads the arrays directly, and the thermometer check of c and f is one expression
(a thermometer code plus one is a power of two). The 180,000-cycle ramp at 1.8 GHz went from 57 s to 27 s.

Note that a comment in a parameter file must start a word. `vdd 0.7 # supply` is read, `vdd 0.7#supply`
is rejected as garbled by the model and by benches/modelparams.py alike.
