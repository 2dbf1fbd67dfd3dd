Design failures
===============

Each note gives what failed, the run that showed it, its cause and its fix.
