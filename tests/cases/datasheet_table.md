| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| failed cases of the self-checking bench under Icarus and Verilator | at most 0 | 4 | cases | tt | 4 | 4 | missed |
| lowest frequency of the lowest band (schematic) | at most 3.12 | 3.009 | GHz | ff_cold | 2.763 | 3.009 | met on the schematic |
| enable to lock, band search included (model) | at most 25 | 13.55 | us | tt | 13.42 | 13.55 | met on the schematic |
| integrated 10 kHz to 40 MHz at 1.6 GHz (model, noise estimate) | at most 1.5 | 0.87 | ps | ss_hot | 0.48 | 0.87 | met on the schematic |
| open-loop unity-gain frequency, every band (model) | at least 1.6, at most 2.4 | 3.64 | MHz | ff_cold | 1.3 | 3.64 | missed on the schematic (stretch) |
| reference cycles at the end of the run with lock asserted and phase error within 50 ps (schematic) | at least 32 | 186 | cycles | tt | 186 | 186 | met on the schematic |
| reference cycles at the end of the run with lock asserted and phase error within 50 ps (schematic) | at least 32 | 132 | cycles | ss_hot | 132 | 254 | met on the schematic |
| largest model-minus-transistor phase error after a phase step, as a share of its peak | at most 20 | 21.09 | % | ff_cold | 17.65 | 21.09 | missed on the schematic |
| largest \|adjacent spacing - 45 deg\| after the LMS trim on the monitor (extracted interpolator, model for the trim) | at most 2.5 | 2.52 | deg | ss_hot sample 2 | 0.75 | 2.52 | missed on the schematic |
| largest \|monitor reading - direct spacing\| on the same bench (transistor samplers, counts from the model) | at most 1.5 |  | deg |  |  |  | not measured |
| delay difference of two buffers on swapped inputs, as buffers k and k+4 see the interpolator, under mismatch (review DR31, schematic) | at most 6 | 2.92 | ps | tt sample 2 | 1.33 | 2.92 | met on the schematic |
