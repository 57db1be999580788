* inner
Va a 0 $ROOT
