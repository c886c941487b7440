# hibiscus-sar: review table

Each finding of the design review of the plan (R1 to R10) and each case of the second review of the plan (S1 to
S4), with the bench or run that covers it and its status. Status words: **handled** (a bench shows it met at the
corners named), **open** (built, but a figure misses; it stands in signoff/pending with its figure), **not built**
(the part that would show it does not exist yet; it stands in signoff/pending). Every figure here is from the
schematic (no block is drawn yet) and names its run: `CI` is the `signoff run signoff/hibiscus.toml` of `make test`.

| ID | finding | covered by | status |
|---|---|---|---|
