.. ============================================================================
.. failures.rst   Design failures, their causes and fixes
.. ============================================================================

========
Failures
========

Each entry gives what failed, the run that showed it, the cause and the fix.
Attempts at a limit that is still missed are numbered under the row's name.

