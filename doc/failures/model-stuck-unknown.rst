Model outputs stuck at NaN after power-up
=========================================

The first model started each output's approach from its present value. At time zero the flops of hll_ctrl are unknown until pd resets them, so the present value was NaN, and every later approach started from NaN too. Replayed over the model bench's code sequence, every reading was NaN, although pd had been high from the start and the register was clean.

The model now starts a pin at its new target when its present value is unknown. A clean pd pulse thus brings the outputs to the clamped level, and the first code after the release approaches from there. The model bench fails if any reading is NaN, and the reset test around the model counts a NaN output as unknown.
