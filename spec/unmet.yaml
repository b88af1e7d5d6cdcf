# The unmet list: every spec figure not yet met, the ONE place a miss may stand. CI prints it.
# Entry: {row: <spec row name>, corner: <corner name or "all">, reason: <why, and the plan>}.
# An entry whose figure is met is stale and fails the check; from the first release on a
# binding row fails CI even when listed here.
unmet: []
