# select: the bench file may not be named select.py

The mask search's bench was first written as `benches/select.py`. A script's own folder comes first on
Python's path, and `subprocess` imports the standard library's `select` module when it loads, so every bench
started from `benches/` (and every test that puts `benches/` on the path) imported the bench in place of
`select` and stopped with a circular import inside `selectors`. The file was in the tree for about two
minutes before it was renamed, and a bench of another block started in that time may have failed at import.

The bench is now `benches/select_masks.py`. Its sign-off name stays `select`. No file under `benches/` or
`model/` may take the name of a standard-library module.
