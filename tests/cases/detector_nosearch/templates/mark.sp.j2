* Placeholder bench of the detector case; the scoring tests never run it
.end
