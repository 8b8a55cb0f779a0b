"""Reports generated from a sign-off run: the datasheet, the README results and the plots."""
