# Amplifier bench: no loop crossing with the KLU solver

With `klu` among the configuration's options, `signoff sim -j 3 signoff/pledith.toml comparator amplifier` stopped the amplifier bench at tt_1v20_27c and ss_1v08_m20c with its own error 'the transfer loop gain does not cross unity' (autozero at ss). The log showed 'singular matrix: check node n.xswitches.xmautozero_guard.nsg13_lv_nmos#NOI' before the transfer-phase analysis: KLU finds the operating point singular at the PSP noise nodes of the switches, which Sparse 1.3 accepts, and the AC run after it returns no usable loop gain.

Fix: the configuration keeps the default Sparse solver, and only the integrator and modulator decks set `.options klu`, where it gave the same figures (the integrator at tt_1v20_27c printed the same offsets, α, g and test-mode offset to every digit with KLU set in the header and in the deck). The amplifier bench then met both rows at every corner (`signoff sim -j 3 signoff/pledith.toml amplifier`).
