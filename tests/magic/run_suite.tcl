# Magic suite wrapper

# Source one suite named in the environment
# Pass suites through this file, since Magic runs only a file ending in .tcl as a script.
source $env(GLOMATCH_SUITE)
