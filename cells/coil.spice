* Tank coil: 1.6 nH differential pi model with centre tap
.subckt coil tp tn ct

* Winding halves
Lp tp mp 0.8n $ half of 1.6 nH, no mutual term
Rp mp ct 1.478 $ Q of 10 at 2.94 GHz with Rn
Ln tn mn 0.8n $ half of 1.6 nH, no mutual term
Rn mn ct 1.478 $ Q of 10 at 2.94 GHz with Rp

* Substrate capacitance
Cp tp 0 60f $ outer turn over the substrate
Cn tn 0 60f $ outer turn over the substrate
Cct ct 0 20f $ centre-tap stub

.ends coil
