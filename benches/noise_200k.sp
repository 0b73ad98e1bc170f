* Noise bench at the 200 kS/s bias, an estimate from .noise
.param fs=200k
.include noise.inc
