#!/bin/sh
# .ci/run's last check: the run left the checkout as it found it (git status empty). Exit 1,
# listing what changed, when a test or target rewrote, added or removed a file git sees.
dirty=$(git status --porcelain) || { echo "ci: git status failed"; exit 1; }
if [ -n "$dirty" ]; then
  echo "ci: the run changed the checkout (a test or target rewrote a committed file, or left an untracked one):"
  echo "$dirty"
  exit 1
fi
echo "ci: the checkout is clean"
