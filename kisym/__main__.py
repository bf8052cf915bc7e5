from kisym.cli import main

raise SystemExit(main())
