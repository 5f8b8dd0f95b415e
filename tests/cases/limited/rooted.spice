* rooted
r2 b 0 2k
