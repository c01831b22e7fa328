* SiPM tile, bench model
* C_D in series with R_S to the output, and the photoelectron charge q as a
* current across C_D that rises linearly in 1 ns and decays with 10 ns from t0.
* R_S carries no noise, so that the noise of the channel alone is measured.
.subckt sipm out params: cd=10n rs=2 q=0.4p t0=1u
cdet det 0 {cd}
rser det out {rs} noisy=0
bphe 0 det i = {q/10.5n}*(time < t0 ? 0 : (time < t0 + 1n ? (time - t0)/1n : exp(-(time - t0 - 1n)/10n)))
.ends sipm
