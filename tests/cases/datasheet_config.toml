# Sign-off configuration of the datasheet tests: the project adds no rows of
# its own to the locked limits here. Written for the tests.
name = "hurdlerx"
