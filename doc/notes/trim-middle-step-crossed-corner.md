# Trim ladder at a crossed corner

At slow transistors with low resistors and capacitors, 1.62 V and -40 C, the `trim` bench on the extracted core gave a step of -4.3 µV from code 31 to 32 against a mean step of 128 µV (`make crossed`), so the ladder was not monotonic where every bit changes sides. At the four locked corners that step was 28 to 50 µV (`make trim-sweep`).

Each ladder leg is 6.4 kohm behind its bit driver, whose 28 µm pfet had about twice the resistance of its 6 µm nfet. The leg resistance therefore depended on the bit's state, and at that corner the low resistors made the difference a larger share of the leg. A 3 µm nfet made the step -36 µV, and a 56 µm pfet made it +49 µV there and +73 µV at fast transistors with high resistors, 85 C (schematic runs at those corners).

Fix: the bit driver pfet is 56 µm. A project row in `signoff/cuasdac.toml` and in `corners/crossed.toml` holds the middle step above zero.
