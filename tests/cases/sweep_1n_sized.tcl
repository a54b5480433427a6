# A sweep whose one specification, a load of 1 nF, expects to be sized, so
# that the sweep must fail when the sizer refuses it (tests/sweep.test)
specs {
    load_1n   {changes {load_c 1e-9} expect sized}
}
