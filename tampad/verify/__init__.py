"""File -> check: loads, B-source playback beside the transistor pad, the kit's
Liberty as a reference, the peer parser, KNOWN_GAPS.md and the report."""
