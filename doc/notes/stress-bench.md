# Stress bench faults

Three faults of the stress bench itself were met, each of which made its figure describe another circuit.

| Failure | Cause | Fix |
|---|---|---|
| Every corner ran at the typical supplies | The script writes its own deck and did not restate the corner's parameters | The deck restates every .param of the corner's header |
| The extracted channel was never checked | The deck read in the bench's own copy of analog_switch, which replaced the extraction, and the device list followed that copy | The bench's copies of the cells that signoff supplies are dropped from the deck and from the device list |
| Margins of tens of volts on the extracted channel | An extraction names a device's drain and source by position, so the gate-source rating was held against the terminal that acts as the drain | Each pair rating takes as the source the terminal that acts as one at each instant, the lower one of an nfet and the higher one of a pfet |
