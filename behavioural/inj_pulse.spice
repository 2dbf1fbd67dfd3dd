* Behavioural stand-in for inj_pulse, kept out of sign-off benches
.subckt inj_pulse_beh ref en inj refd vdd vss width=120p refd_delay=120p

* Square up the reference
Bref sharp vss V = 0.5 * (1 + tanh((v(ref, vss) / v(vdd, vss) - 0.5) / 0.01))

* End the pulse on the reference delayed by its width
Rwidth sharp late 1k
Cwidth late vss {width / (1k * ln(2))}
Binj inj_drive vss V = v(vss) + v(vdd, vss) * min(max(v(en, vss) / v(vdd, vss), 0), 1)
+ * v(sharp, vss) * 0.5 * (1 - tanh((v(late, vss) - 0.5) / 0.01))
Rinj inj_drive inj 100

* Delay refd by the replica of pulse centre, buffer and retiming
Rdelay sharp slow 1k
Cdelay slow vss {refd_delay / (1k * ln(2))}
Brefd refd_drive vss V = v(vss) + v(vdd, vss) * 0.5 * (1 + tanh((v(slow, vss) - 0.5) / 0.01))
Rrefd refd_drive refd 100
.ends inj_pulse_beh
