# cdta2: p2 copies at the edge of saturation at slow

At slow (ss, 3.0 V, -40 C, 10 uA) cdta2's p2 copies MP8 and MP9 had 537 mV of Vds against 555 mV of Vdsat: long narrow units (2/12 um) that needed a large overdrive. They are now 4/6 um, four times the W/L for the same current, and the headroom bench reads 246 mV of margin for both at slow and 10 uA, 233 mV at 8 uA and 255 mV at 12 uA (`signoff sim signoff/rudbiq.toml headroom --corner slow --at iref=8u,10u,12u`, the core on its schematic).
