* Behavioural stand-in for cml2cmos, kept out of sign-off benches
.subckt cml2cmos_beh inp inn ibias en out ckr vdd vss

* End the bias current in its diode
Rbias ibias vss 35k
Cinp inp vss 5f
Cinn inn vss 5f

* Compare the CML pair and tap ckr early
Bfirst first vss V = min(max(v(en, vss) / v(vdd, vss), 0), 1) * 0.5 * (1 + tanh(v(inp, inn) / 0.01))
Rfirst first first_slow 1k
Cfirst first_slow vss 20f
Bckr ckr_drive vss V = v(vss) + v(vdd, vss) * 0.5 * (1 + tanh((v(first_slow, vss) - 0.5) / 0.01))
Rckr ckr_drive ckr 100

* Delay the output stage behind ckr
Bsecond second vss V = 0.5 * (1 + tanh((v(first_slow, vss) - 0.5) / 0.01))
Rsecond second second_slow 1k
Csecond second_slow vss 40f
Bout out_drive vss V = v(vss) + v(vdd, vss) * 0.5 * (1 + tanh((v(second_slow, vss) - 0.5) / 0.01))
Rout out_drive out 200
.ends cml2cmos_beh
