* Essquad calibration step and reference, as the bench supplies them around vcm
.param vstep=0.05 vref=0.16
