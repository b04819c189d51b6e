import sys

from colamp.post import main

sys.exit(main())
