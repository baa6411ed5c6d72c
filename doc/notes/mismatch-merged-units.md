# Mismatch runs: units in parallel kept apart

## Symptom

A mismatch run keeps every unit of every array as its own device, so its deck costs about twice the merged deck of the same cells (pump offset at tt, three seeds: 141 CPU-s against 68).

## Trial

Each group of units in parallel (same subcircuit copy, terminals, model and size) was written as one device with m equal to the group's size and, as its threshold shift, the mean of the units' own draws. To first order the group's current is then unchanged, since the sum of I(V - dV) over the units is m I(V - mean(dV)) plus terms in the spread of the draws about their mean.

| Seed | Offset, every unit (ps) | Offset, groups merged (ps) |
|---|---|---|
| 1 | 2.30 | 2.06 |
| 2 | -1.97 | -2.59 |
| 3 | -3.21 | -1.62 |

The merged decks miss by up to 1.6 ps of a 3.2 ps offset. The pump's offset is a small difference between the up and down currents, and the second-order terms, which differ between the two arrays, are of the same size as the first-order one at 15 mV a unit.

## Outcome

Not used for the pump offset, the spacing or the held loop, whose mismatch runs keep their units apart. The monitor bench does use it (netlist.merge_drawn): there a rerun at tt with every unit drawn separately moved nine of ten onsets by 0.07 ps or less and the row figures by 0.03 and 0.06 ps (monitor-bench-cost). The trial was not repeated on the line's stages, where the spacing bench's figures would decide it. The monitor bench also merges whole instances of one cell on the same nets, the monitor stage's parallel replicas among them, with their draws averaged in the same way (netlist.merge_instances). Its onsets at tt moved by 0.06 ps at most (monitor-bench-cost).

## Runs

Detector and pump decks of ulutaps/pump_offset.py at tt and 4 GHz, code 7, vctrl 0.27 V, seeds 1 to 3, on the cells and header of the CI run of commit 769e451 (schematic), with and without the groups merged (build/mmtest).
