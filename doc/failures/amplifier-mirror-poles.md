# Amplifier: mirror poles below the crossover

A version of stage 1 with 2 µm to 3 µm long mirrors and a 2 µm output inverter had ample gain but was unstable in the phase 2 loop at every corner in hand runs. The pmos mirror pole fell near the crossover, because the four mirror gates on its diode node carried far more capacitance than its transconductance could drive at ss.

The mirrors now run at 0.25 µm to 0.35 µm, the output side of the pmos mirror is 0.35 of its diode and that of the nmos mirror 0.7, and the gain comes from the self-cascodes instead of channel length. Both mirror poles then sit well above the crossover at ss.
