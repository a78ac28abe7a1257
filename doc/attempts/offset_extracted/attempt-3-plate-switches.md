# Offset on the drawn block, attempt 3: plate switches beside the X and F switches

Part of the attempts at the offset on the drawn switched capacitors (README.md in this folder). Rows: offset_every_corner and residual_offset.

The sampling and feedback switches of the plate moved into flipped rows under the array beside the X and F switches, the plate became a quiet net and the clock columns kept a free slot on either side. The plate's wiring fell from 21 fF to 9 fF, and its coupling to P1 disappeared (P1D 0.04 fF, FB_LOW 0.08 fF). The offset at tt_1v20_27c turned to +9.9 to +10.4 mV and at ff_1v32_85c to +14.4 to +15.9 mV, and the integrator did not settle at ss_1v08_m20c. With 7.5 um bootstrap capacitors it settled at ss (pole 0.983) and the offsets were +14.0 to +15.2 mV at tt, -1.7 to +6.5 mV at ss and +18.3 to +20.3 mV at ff. OUT was then made a quiet net as well, which gave +10.5 to +12.6, -1.9 to +4.8 and +16.6 to +18.6 mV.
