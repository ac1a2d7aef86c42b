A sign-off output folder cut down to what benches/datasheet.py reads: the row
values and the model bench's jitter lines at each corner, typed in the form that
`signoff run` and the model bench write, with a margins document of two rows.
