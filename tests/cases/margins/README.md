A signoff sim output folder reduced to two benches at slow-cold, one of them
failed, as input to the tests of benches/margins.py.
