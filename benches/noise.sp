* Noise bench at the 2 MS/s bias, an estimate from .noise
.param fs=2meg
.include noise.inc
