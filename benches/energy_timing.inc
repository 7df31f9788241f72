* Energy timing

* Raise SLEN at 100 ps and EN at 300 ps, and hold EN high for 2.5 ns in both blocks.
Vslen SLEN 0 PWL(0 0 100p 0 150p {vdd})
Ven EN 0 PWL(0 0 300p 0 350p {vdd} 2.8n {vdd} 2.85n 0)
