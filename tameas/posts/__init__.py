"""Posts of the benches, one module a bench, each run as python3 -m tameas.posts.NAME."""
