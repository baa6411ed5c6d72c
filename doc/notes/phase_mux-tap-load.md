# Phase mux tap load depends on the selection

## Symptom

Every tap must see the same load whether its mux input is selected or not. The mux input draws 0.266 fF when selected and 0.217 fF when not at tt and 4 GHz, a change of 49 aF (46 to 53 aF over the corners and both rates). The unselected value is the same within 0.2 aF whichever other input is selected.

## Cause

In the selected tri-state the enables are on, so the stack nodes between the input devices and the enables follow `out` while the input switches, and the input devices' gate-to-drain capacitance is multiplied. In an unselected tri-state those nodes sit at the rails.

## Effect

Two of the eight taps (the selected even and odd phases) carry the extra 49 aF. Against a tap load of several fF (next stage, level shifter, mux input, explicit capacitor) we estimate it moves those taps by roughly 1% of a stage delay, about 0.3 ps at 4 GHz, which changes with the interpolator code. It takes a third of the 1 ps systematic spacing budget, and the line bench should check it once the delay stage exists.

## Fix (not done)

An always-on vreg inverter in front of each tri-state would hide the selection from the tap at the cost of 8 transistors and one more inverter delay a mux. We kept the lean form. The 1-fin NMOS stacks of the first sizing halved the change (26 aF) but lost their swing at ss.

## Runs

```
signoff sim signoff/ulutaps.toml phase_mux --corner tt
signoff sim signoff/ulutaps.toml phase_mux --corner ff --at fref=2.5e9
```
