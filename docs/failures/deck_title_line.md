# Benches: the deck's title line read as a device

- Symptom: once the header was put in front of a deck for a bare run, the deck's first line was read as a circuit line.
- Cause: ngspice takes only the first line of the file as the title.
- Fix: every deck's first line is a comment (starting with *), so it is harmless after the header.
