from jinzu.cli import main

raise SystemExit(main())
