# The ngspice slot queue lost a waiter

A pytest run hung with no CPU in use: one thread polled for an ngspice slot that it never got.

Cause: a waiter made its queue marker (`wait-…` in the slots folder) and then locked it, in two steps.
Another waiter, reading the queue between the two, could lock the new marker itself, take it for the
marker of an ended run and remove it. The first waiter then locked a file that no longer had a name,
never came to the head of the queue, and waited for ever. The same could have stopped a bench in CI
until signoff's time-out.

Fix (`benches/spice.py`, `Slots.hold`): the marker is made and locked under another name (`new-wait-…`)
and only then renamed into the queue, so that every marker in the queue is either locked by a live waiter
or left by an ended one. `tests/test_spice.py` holds the new marker's lock back while another waiter reads
the queue; that test fails on the former order and passes on this one.
