# Written here for tests/record.test: comments only, so the record is empty.

# No key follows.
