# Figures not yet met: the ONE place a miss may stand. `odemux unmet` prints these with every entry
# of the specification not yet built (spec/ledger.yaml): that is the one list CI prints.
# Entry: {row: <spec row name>, corner: <corner name or "all">, reason: <why, and the plan>}.
# A row that analysis and three recorded attempts show out of reach also carries
#   attempts: [{commit: <id>, tried: <what>, figure: <the figure reached>}, ...]  (three at least)
#   analysis: <why it cannot be met>
# and is printed with its best figure; it is the only entry that may stand at a release. An entry
# whose figure is met is stale and fails the run. A miss not listed here fails CI, released or not.
unmet: []
