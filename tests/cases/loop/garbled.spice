* a capacitor whose value is no number
Cw0 VGM VSS lots
