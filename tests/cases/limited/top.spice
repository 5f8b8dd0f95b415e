Deck for tests/test_limited.py: one include in the same folder and one through $ROOT
.include part.spice
.include $ROOT/tests/cases/limited/rooted.spice
.end
